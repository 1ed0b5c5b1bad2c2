* Small netlist for the block and area tests
.subckt quantizer VDD VSS SUMP
XCUP SUMP UP cap_cmim w=10u l=10u
XCFP SUMP FIRSTP cap_cmim w=20u l=10u
XCSP SUMP SECONDP cap_cmim w=10u l=5u
XM1 A B VSS VSS sg13_lv_nmos w=4u l=1u ad=1p as=1p pd=5u ps=5u
.ends quantizer
.subckt int2 VDD VSS
XCSP TOPP BOTTOMP cap_cmim w=10u l=10u
XCIP INPUTN X2P cap_cmim w=10u l=10u
XR1 A B VSS rppd w=1u l=9.2u
Xsub VDD VSS quantizer
.ends int2
.subckt int1 VDD VSS
XC0 TP BP0 cap_cmim w=10u l=10u
XC1 tp BP1 cap_cmim w=10u l=10u
XC2 AIN X1P cap_cmim w=10u l=10u
.ends int1
.subckt broken VDD VSS
XQ1 A B C mystery_device w=1u
.ends broken
