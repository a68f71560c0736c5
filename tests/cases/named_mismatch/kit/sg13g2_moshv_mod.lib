* nominal hv MOS in the kit's form
.subckt sg13_hv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 as=0
.include sg13g2_moshv_parm.lib
.if (as <= 1e-50)
    Nsg13_hv_nmos d g s b sg13g2_hv_nmos_psp w=w l=l nf='ng' mult='m'
      + delvto=0
      + factuo=1
.else
    Nsg13_hv_nmos d g s b sg13g2_hv_nmos_psp w=w l=l as='as' nf='ng' mult='m'
      + delvto=0
      + factuo=1
.endif
.ends

.subckt sg13_hv_pmos d g s b
+ w=0.35u l=0.28u ng=1 m=1 as=0
.include sg13g2_moshv_parm.lib
    Nsg13_hv_pmos d g s b sg13g2_hv_pmos_psp w=w l=l nf='ng' mult='m'
      + delvto=0
      + factuo=1
.ends
