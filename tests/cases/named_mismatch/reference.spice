** a pair, its two halves in parallel, and a switch
.subckt stage inp a b tail vss vdd clk
XM1 a inp tail tail sg13_hv_pmos w=20u l=0.5u ng=2 m=1
XM2 a inp tail tail sg13_hv_pmos w=20u l=0.5u ng=2 m=1
XS1 b clk a vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1
.ends
