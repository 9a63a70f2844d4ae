* loop capacitors of the tone_ok case
.subckt hosta_int1 TP BP TN BN GP GN V1P V1N RMP RMN RFP RFN VCMI
CS1P TP BP 9.732e-13
CS1N TN BN 9.732e-13
CI1P GP V1P 4.866e-12
CI1N GN V1N 4.866e-12
CINP RMP RFP 4e-14
CINN RMN RFN 4e-14
COUTP TP RMP 4e-14
COUTN TN RMN 4e-14
CMIDP RMP VCMI 5.518e-13
CMIDN RMN VCMI 5.518e-13
.ends
.subckt hosta_int2 TP BP TN BN GP GN V2P V2N
CS2P TP BP 0.25p
CS2N TN BN 0.25p
CI2P GP V2P 0.5p
CI2N GN V2N 0.5p
.ends
.subckt hosta_quant SP SN BXP BXN B1P B1N B2P B2N
CXP SP BXP 40f
CXN SN BXN 40f
C1P SP B1P 400f
C1N SN B1N 400f
C2P SP B2P 400f
C2N SN B2N 400f
.ends
