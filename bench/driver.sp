* Nunap packaged driver
.include ../ip/pad.sp
.include ../ip/choke.sp
.include ../ip/bias.sp
.include ../ip/stage1.sp
.include ../ip/interstage.sp
.include ../ip/stage2.sp
.include ../ip/core.sp
.include ../ip/output_network.sp
.include ../ip/nunap.sp
.include fixture.sp
