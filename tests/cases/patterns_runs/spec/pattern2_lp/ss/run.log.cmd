cd pattern2_lp/ss && ngspice -b run.sp
