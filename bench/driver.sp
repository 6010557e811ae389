* Nunap packaged driver
.include ../ip/pad.sp
.include ../ip/choke.sp
.include ../ip/bias.sp
.include ../ip/stage1.sp
.include ../ip/interstage.sp
.include ../ip/stage2.sp
.include ../ip/output_match.sp
.include ../ip/rail_clamp.sp
.include ../ip/core.sp
.include ../ip/esd_pin.sp
.include ../ip/esd_bias_pin.sp
.include ../ip/output_network.sp
.include ../ip/nunap.sp
.include fixture.sp
