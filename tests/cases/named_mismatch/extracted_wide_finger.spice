* stage, extracted
.subckt stage inp a b tail vss vdd clk
X0 tail inp a tail sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=10u l=0.5u pre_layout=0
X1 a inp tail tail sg13_hv_pmos ad=1p pd=2u as=2p ps=4u w=10u l=0.5u pre_layout=0
X2 vdd vdd vdd vdd sg13_hv_pmos ad=1p pd=2u as=2p ps=4u w=10u l=0.5u pre_layout=0
X3 a clk b vss sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=0.5u pre_layout=0
X4 tail inp a tail sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=12u l=0.5u pre_layout=0
X5 a inp tail tail sg13_hv_pmos ad=1p pd=2u as=2p ps=4u w=10u l=0.5u pre_layout=0
Cw0 a b 1f
.ends
