* Stand-in summer load
* 400 fF kit MIM a side on V1 and on V2 during P1 (hosta_quant's
* C1 = C2), through a transmission gate, far plate on the comparator-side CM.
.subckt ota_sumload VDD VSS IN CM P1 P1B
XSN IN P1 A VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP IN P1B A VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XC CM A sky130_fd_pr__cap_mim_m3_1 W=14 L=14
CBA A VSS 40f
.ends ota_sumload
