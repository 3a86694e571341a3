* core
.include input_stage.sp
.include trim_dac.sp

.subckt core vdd vss inp inn vbn vbp vcg trim0 trim1 trim2 trim3 trim4 trim5 trim6 half v1 ia ib
xinput vdd vss inp inn vbn vbp vcg v1 vr vr ia ib input_stage
xdac vdd vss vbn vcg trim0 trim1 trim2 trim3 trim4 trim5 trim6 half v1 ia trim_dac
.ends core
