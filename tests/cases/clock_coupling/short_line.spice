* chopper, extracted
.subckt input_stage inp inn fbp fbn ca ca_b cb cb_b
X0 ga ca inp vssa sg13_hv_nmos w=10u l=0.45u
Cw0 ca inp 0.6f
Cw1 inn ca 3e-16
Cw2 ca inp 1e-16
Cw3 ca fbp 0.2f
Cw4 ca fbn 0.2f
Cw5 ca ga
Cw6 ca gb 0.25f
Cw7 ca fa 0.25f
Cw8 ca fb 0.25f
Cw9 ca_b inp 0.5f
Cw10 ca_b inn 0.5f
Cw11 cb gb 0.45f
Cw12 cb ga 0.30f
Cw13 cb_b fa 0.10f
Cw14 cb_b fb 0.10f
Cw15 ca ca 1f
.ends
.subckt other ca inp
Cw0 ca inp 5f
.ends
