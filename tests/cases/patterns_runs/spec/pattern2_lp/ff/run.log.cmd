cd pattern2_lp/ff && ngspice -b run.sp
