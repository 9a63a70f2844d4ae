* Non-overlapping clock generator
.subckt hosta_clkgen VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB PC
* Buffer the clock
* The phase drivers are x3 (nfet 3 / pfet 6 um): 0.15 to 0.25 ns edges into ten 5 um switch
* gates and 30 fF of wire (table build/gmid/delay_*.csv). Starved inverters (L 0.6 and
* 0.5 um) make the gaps and the P1D delay, about 1.7 times slower at ss_cold than at
* ff_hot. The NORs take the P1D and P2D lines themselves, so each phase waits for the other's
* delayed line to fall, whatever the load.
XI0N CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI0P CKB CLK VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1N CK CKB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1P CK CKB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NOR A: A1 high only while CLK is high and the P2D line itself is low (non-overlap)
XNAN1 A1 CKB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAN2 A1 P2D VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAP1 NAS CKB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNAP2 A1 P2D NAS VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NOR B: B1 high only while CLK is low and the P1D line itself is low
XNBN1 B1 CK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBN2 B1 P1D VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBP1 NBS CK VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNBP2 B1 P1D NBS VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gap delay: long-L starved inverters set the non-overlap gap
XAG1N A2B A1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
XAG1P A2B A1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAG2N A2 A2B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
XAG2P A2 A2B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
* early phase: predriver, then x3/x6 driver into the switch-gate load
XAE1N A3B A2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAE1P A3B A2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAE2N P1 A3B VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XAE2P P1 A3B VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* always-on TG matches the predriver's delay for the complement
XAE3N A3 VDD A2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAE3P A3 VSS A2 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAE4N P1B A3 VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XAE4P P1B A3 VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* bottom-plate delay
XAD1N A4B A2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XAD1P A4B A2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAD2N A4 A4B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XAD2P A4 A4B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAD3N A5B A4 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAD3P A5B A4 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAD5N A5 VDD A4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAD5P A5 VSS A4 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAD4N P1D A5B VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XAD4P P1D A5B VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XAD6N P1DB A5 VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XAD6P P1DB A5 VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* gap delay: long-L starved inverters set the non-overlap gap
XBG1N B2B B1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBG1P B2B B1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBG2N B2 B2B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBG2P B2 B2B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
* early phase: predriver, then x3/x6 driver into the switch-gate load
XBE1N B3B B2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBE1P B3B B2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBE2N P2 B3B VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBE2P P2 B3B VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* always-on TG matches the predriver's delay for the complement
XBE3N B3 VDD B2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBE3P B3 VSS B2 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBE4N P2B B3 VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBE4P P2B B3 VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* bottom-plate delay
XBD1N B4B B2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBD1P B4B B2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBD2N B4 B4B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBD2P B4 B4B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBD3N B5B B4 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBD3P B5B B4 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBD5N B5 VDD B4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBD5P B5 VSS B4 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Drive P2D slowly
* 3.3 to 4.3 ns edges at every corner: the long nfet's current is nearly flat over corners
* (mobility falls as overdrive rises), and the lvt pfet spreads 1.4 times against 1.8 for
* pfet_01v8.
XBD4N P2D B5B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBD4P P2D B5B VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.7 L=2 ad=0.493 as=0.493 pd=3.98 ps=3.98
XBD6N P2DB B5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1.7 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBD6P P2DB B5 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.4 L=2 ad=0.406 as=0.406 pd=3.38 ps=3.38
* PC = not P1D, taken from the P1D line itself
XC1N C1B P1D VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC1P C1B P1D VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2N C2 C1B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2P C2 C1B VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC3N PC C2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC3P PC C2 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends hosta_clkgen
