* ==================================================================================================
* isemo_tg.spice: CMOS transmission gate between A and B, on while EN is high (EN_B low)
* ==================================================================================================
* One cell serves all ten switches of ISEMO; the top sets the sizes per switch:
*  - leakage-sized (SA, SB, TA, TB, DA, DB): small, long devices, off leakage first;
*  - current-sized (SOP, SON, PP, PN): the nfet_01v8_lvt carries the 2-50 uA signal current at
*    0.85 V, where the pfet is nearly off (VSG 0.86 V < |VT|), so the nfet's width sets the drop
*    and its length the off leakage (DR-2: <= 20 mV at 50 uA on ss_cold, < 1 nS off at ff_hot;
*    the figures met stand beside SOP, SON in isemo.spice).
* Parameters: wn, nl (nfet_01v8_lvt, nl >= 0.35 um), wp, pl (pfet_01v8). Junction areas follow
* the widths (0.29 um diffusion extension on each side).
.subckt isemo_tg A B EN EN_B VDD VSS wn=1 nl=0.5 wp=1 pl=0.5
* nfet path: conducts from VSS up to about VDD - VT; the only path near 0.5-0.85 V at 1.71 V
xmn A EN B VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l={nl} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* pfet path: takes over above about 1.1 V (pad forced to 1.2 V in the Rout test)
xmp A EN_B B VDD sky130_fd_pr__pfet_01v8 w={wp} l={pl} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends isemo_tg
