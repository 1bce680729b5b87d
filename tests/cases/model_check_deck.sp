nested deck
.include model_check_part.sp
Xdut a b top
.end
