* sp_header: nominal conditions, no kit
.param vdd=1.2
.param vddb=3.3
.temp 27
