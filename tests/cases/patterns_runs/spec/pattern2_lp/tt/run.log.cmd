cd pattern2_lp/tt && ngspice -b run.sp
