violet-chop bias start-up: the reference alone with its loads, after a supply ramp
* LOADS
* Gate capacitance of the mirrors that each line feeds, estimated from their
* areas: 2000 um2 of tails on vbp, 1500 um2 of sinks and loads on vbn.

.param ramp = 10u
.csparam ramp = {ramp}
.csparam tstop = {ramp + 100u}

vdda vdda 0 dc {vdd} pwl(0 0 {ramp} {vdd})
xbias vdda 0 vbp vbn vcn von_n voff_n von_p voff_p por bias
cbp vdda vbp 6.5p
cbn vbn 0 4.8p
ccn vcn 0 0.1p
cvonn von_n 0 0.1p
cvoffn voff_n 0 0.1p
cvonp vdda von_p 0.1p
cvoffp vdda voff_p 0.1p

* PROBE
* One tail unit mirrors the reference current into a fixed drain voltage.
xprobe probe vbp vdda vdda sg13_hv_pmos w=50u l=5u ng=1 m=1
vprobe probe 0 {vdd / 2}

* The operating point is steered to the running state: with a start-up that
* fails, the transient stays at zero current and is judged against this.
.nodeset v(vbp) = {vdd - 1}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let final = i(vprobe)
* START-UP LEG AND LAW
* The leg's current and the reference come from the end of the transient,
* because an operating point of the same circuit can't tell a leg that stays on.
save i(vprobe) @n.xbias.xms2.nsg13_hv_nmos[ids] @n.xbias.xmn1.nsg13_hv_nmos[ids]
+ @n.xbias.xmn2a.nsg13_hv_nmos[ids] @n.xbias.xmn2a.nsg13_hv_nmos[gm] v(xbias.ns)
tran 100n $&tstop
let leg = @n.xbias.xms2.nsg13_hv_nmos[ids]
let reference = @n.xbias.xmn1.nsg13_hv_nmos[ids]
let unit = @n.xbias.xmn2a.nsg13_hv_nmos[ids]
let unit_gm = @n.xbias.xmn2a.nsg13_hv_nmos[gm]
let resistor = v(xbias.ns)
wrdata bias_startup.txt i(vprobe) leg reference unit unit_gm resistor
let final = op1.final
let ramp_end = ramp
print final ramp_end > settings.txt
.endc
.end
