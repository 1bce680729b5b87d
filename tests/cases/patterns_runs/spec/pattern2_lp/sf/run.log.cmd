cd pattern2_lp/sf && ngspice -b run.sp
