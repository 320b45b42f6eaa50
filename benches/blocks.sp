* ------------------------------------------------------------------------------
* blocks.sp    Every block and the top level
* ------------------------------------------------------------------------------

.include ../ip/wt_core.sp
.include ../ip/wt_bank.sp
.include ../ip/wt_varactor.sp
.include ../ip/wt_detector.sp
.include ../ip/wt_ota.sp
.include ../ip/wt_buffer.sp
.include ../ip/wt_bias.sp
.include ../ip/wigtone.sp
