cd pattern2_fast/ff && ngspice -b run.sp
