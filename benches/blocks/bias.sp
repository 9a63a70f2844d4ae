Hosta bias block bench: every output level, the branch currents, a replica OTA branch
* What it measures (volts, microamps):
*   vbp vcp vcn vbn vcmo vcmi ibias_v  each line at the corner's supply (operating point)
*   idd_ua        current from VDD into the block (three 10 uA branches; IBIAS comes from
*                 the bench source on top of it)
*   istr_ua       VCM string current, from VREFP
*   bias_uw       power at the corner's supply: VDD x (idd + IBIAS)
*   rep_*         a replica of half of one OTA1 half circuit at its densities
*                 (pfet_01v8_lvt source W=100 L=2 and cascode W=80 L=1, nfet_01v8 cascode
*                 W=40 L=1 and the fixed sink half W=150 L=4), its output held at VCMO and
*                 its input pair's 50 uA fed in: rep_ip_ua and rep_in_ua are the mirrored PMOS and
*                 NMOS currents, rep_vsd_src and rep_vds_snk the headroom the cascode gates
*                 leave to the current sources (0.30 V and 0.25 V wanted)
*   <line>_lo, <line>_hi   each line with the supply swept from 1.62 to 1.98 V at the
*                 corner's process and temperature, and <line>_mv_per_v its slope; the PMOS
*                 lines as VDD minus the line (vsg_bp, vsg_cp), since they follow VDD
* Sources as the modulator's bench: VDD through 1 ohm, VREFP/VREFN through 10 ohm, IBIAS a
* 10 uA current source from VDD with 10 Mohm beside it.
* Run: signoff sim CONFIG bias --corner tt|ss_cold|ff_hot
.include ../../cells/hosta_bias.sp
VDD vdds 0 {vdd}
RVDD vdds vdd 1
VRP vrps 0 1.4
RRP vrps vrefp 10
VRN vrns 0 0.4
RRN vrns vrefn 10
IB vdds ibias 10u
RIB vdds ibias 10Meg
XDUT vdd 0 ibias vrefp vrefn vcmo vcmi vbp vcp vcn vbn hosta_bias
* Replica OTA half: VDD - source - cascode - output (held at VCMO) - cascode - sink.
VAP vdd rs 0
XRP1 rd vbp rs vdd sky130_fd_pr__pfet_01v8_lvt W=100 L=2 ad=29 as=29 pd=200.58 ps=200.58
XRP2 ro vcp rd vdd sky130_fd_pr__pfet_01v8_lvt W=80 L=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
VOUT ro 0 0.8
XRN2 ro vcn nd 0 sky130_fd_pr__nfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
IPAIR 0 nd 50u
XRN1 ns vbn 0 0 sky130_fd_pr__nfet_01v8 W=150 L=4 ad=43.5 as=43.5 pd=300.58 ps=300.58
VAN nd ns 0
* OTA gate loads on the lines (they set nothing at DC; kept for the sweep's realism)
CLBP vbp vdd 14p
CLCP vcp vdd 3p
CLCN vcn 0 1p
CLBN vbn 0 16p

.control
set num_threads=1
op
let vbp = v(vbp)
let vcp = v(vcp)
let vcn = v(vcn)
let vbn = v(vbn)
let vcmo = v(vcmo)
let vcmi = v(vcmi)
let ibias_v = v(ibias)
* supply current of the block alone: the bench's VDD minus the replica branch and IBIAS
let idd_ua = (-i(VDD) - i(VAP) - (v(vdds) - v(ibias))/10e6 - 10e-6)*1e6
let istr_ua = -i(VRP)*1e6
let bias_uw = v(vdd)*(idd_ua + 10)
let rep_ip_ua = i(VAP)*1e6
let rep_in_ua = i(VAN)*1e6
let rep_vsd_src = v(vdd) - v(rd)
let rep_vds_snk = v(ns)
let rep_vsd_cas = v(rd) - v(ro)
let rep_vds_cas = v(ro) - v(nd)
echo "vbp = $&vbp"
echo "vcp = $&vcp"
echo "vcn = $&vcn"
echo "vbn = $&vbn"
echo "vcmo = $&vcmo"
echo "vcmi = $&vcmi"
echo "ibias_v = $&ibias_v"
echo "idd_ua = $&idd_ua"
echo "istr_ua = $&istr_ua"
echo "bias_uw = $&bias_uw"
echo "rep_ip_ua = $&rep_ip_ua"
echo "rep_in_ua = $&rep_in_ua"
echo "rep_vsd_src = $&rep_vsd_src"
echo "rep_vds_snk = $&rep_vds_snk"
echo "rep_vsd_cas = $&rep_vsd_cas"
echo "rep_vds_cas = $&rep_vds_cas"
* each line against the supply, 1.62 .. 1.98 V (7 points)
dc VDD 1.62 1.98 0.06
let n = length(v(vbp)) - 1
if n < 6
  echo "ERROR: supply sweep returned too few points"
  quit 1
end
let sw = v(vdd)-v(vbp)
let lo = sw[0]
let hi = sw[n]
let sl = (hi - lo)/0.36*1000
echo "vsg_bp_lo = $&lo"
echo "vsg_bp_hi = $&hi"
echo "vsg_bp_mv_per_v = $&sl"
let sw = v(vdd)-v(vcp)
let lo = sw[0]
let hi = sw[n]
let sl = (hi - lo)/0.36*1000
echo "vsg_cp_lo = $&lo"
echo "vsg_cp_hi = $&hi"
echo "vsg_cp_mv_per_v = $&sl"
let sw = v(vcn)
let lo = sw[0]
let hi = sw[n]
let sl = (hi - lo)/0.36*1000
echo "vcn_lo = $&lo"
echo "vcn_hi = $&hi"
echo "vcn_mv_per_v = $&sl"
let sw = v(vbn)
let lo = sw[0]
let hi = sw[n]
let sl = (hi - lo)/0.36*1000
echo "vbn_lo = $&lo"
echo "vbn_hi = $&hi"
echo "vbn_mv_per_v = $&sl"
let sw = v(vcmo)
let lo = sw[0]
let hi = sw[n]
let sl = (hi - lo)/0.36*1000
echo "vcmo_lo = $&lo"
echo "vcmo_hi = $&hi"
echo "vcmo_mv_per_v = $&sl"
let sw = v(vcmi)
let lo = sw[0]
let hi = sw[n]
let sl = (hi - lo)/0.36*1000
echo "vcmi_lo = $&lo"
echo "vcmi_hi = $&hi"
echo "vcmi_mv_per_v = $&sl"
.endc
.end
