* includes itself, which must be refused
.include self_include.sp
