cd pattern2_fast/tt && ngspice -b run.sp
