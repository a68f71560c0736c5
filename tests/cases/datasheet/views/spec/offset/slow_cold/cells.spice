* The cells of bench offset
* bias
.subckt bias vdda vssa vbp vbn vcn von_n voff_n von_p voff_p
.ends
