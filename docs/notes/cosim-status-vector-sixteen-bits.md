# d_cosim wrapper: the status vector needs sixteen bits, not fourteen

**What failed.** The first build of tests/rtl/tb_kniq_ctrl_cosim.sv against the new wrapper
(rtl/kniq_ctrl_cosim.sv, the per-phase vectors) read EN at edge 19 and PRESET never low: every
status field was two bits off.

**Cause.** The interface written for the wrapper gave the status port as out_st_o[13:0] =
{done, cal_fail, lol, lock, en, preset, sel[1:0], icp[3:0], band[3:0]}: six status bits, SEL,
ICP and the band are 16 bits. The earlier wrapper's first port was 14 bits because the band's two
low bits went to its second port; the list of fields was carried over and the width was not.

**Fix.** out_st_o is [15:0]. The A-device's net order is the one the field list gives (80 output
nets: 16 status, 36 duty, 28 shift), which the closed-loop deck's vector follows; the wrapper's
header, its bench and the datasheet's section "Digital integration" state it.
