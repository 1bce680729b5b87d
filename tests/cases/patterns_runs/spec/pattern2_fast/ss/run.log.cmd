cd pattern2_fast/ss && ngspice -b run.sp
