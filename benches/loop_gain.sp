violet-chop loop gain: differential and common-mode loops at gain 8, 10 pF on each output, held in phase A, and the differential loop at heavier loads
* The loop_gain command puts the kit, the cells, the SPICE levels above them,
* the fixture and nodesets for every node below the title line.
*
* Both loops close through outp/outn between the amplifier and the divider,
* which also holds the common-mode sense. Middlebrook's double injection
* there gives each loop gain: a series voltage and a shunt current, in turn.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vsig sig 0 0
xbridge vdda 0 sig inp inn bridge
xpins vddd 0 range trim64_4 trim64_3 trim64_2 trim64_1 trim64_0 trim8_4 trim8_3 trim8_2 trim8_1 trim8_0 rrl
+ static_pins range_bit = 0

xamp vdda 0 vddd inp inn ap an fbp fbn cm vddd 0 vddd 0 0 range
+ trim64_4 trim64_3 trim64_2 trim64_1 trim64_0 trim8_4 trim8_3 trim8_2 trim8_1 trim8_0
+ rng rng_b c64_4 c64_4b c64_3 c64_3b c64_2 c64_2b c64_1 c64_1b c64_0 c64_0b
+ c8_4 c8_4b c8_3 c8_3b c8_2 c8_2b c8_1 c8_1b c8_0 c8_0b vddd rrl chop_amplifier

* INJECTION
vzp bp ap dc 0 ac 0
vzn bn an dc 0 ac 0
izp 0 bp dc 0 ac 0
izn 0 bn dc 0 ac 0

xdivider bp bn fbp fbn cm rng rng_b c64_4 c64_4b c64_3 c64_3b c64_2 c64_2b c64_1 c64_1b c64_0 c64_0b
+ c8_4 c8_4b c8_3 c8_3b c8_2 c8_2b c8_1 c8_1b c8_0 c8_0b vdda 0 feedback_divider
cloadp bp 0 10p
cloadn bn 0 10p

* HEADROOM COPIES
* The extraction renumbers the input stage's devices, so its sources and
* cascodes are measured on copies of equal size. Unit-gain controlled sources
* give each copy the terminal voltages of its device and load none of them.
.subckt copy_pmos d g s b w=1u l=1u
ed dc 0 d 0 1
eg gc 0 g 0 1
es sc 0 s 0 1
eb bc 0 b 0 1
xm dc gc sc bc sg13_hv_pmos w={w} l={l} ng=1 m=1
.ends copy_pmos
.subckt copy_nmos d g s b w=1u l=1u
ed dc 0 d 0 1
eg gc 0 g 0 1
es sc 0 s 0 1
eb bc 0 b 0 1
xm dc gc sc bc sg13_hv_nmos w={w} l={l} ng=1 m=1
.ends copy_nmos

xcopy_mtb1 xamp.xinput.sb xamp.vbp vdda vdda copy_pmos w=50u l=5u
xcopy_mtb4 xamp.xinput.sb xamp.vbp vdda vdda copy_pmos w=50u l=5u
xcopy_mtf1 xamp.xinput.sf xamp.vbp vdda vdda copy_pmos w=50u l=5u
xcopy_mtf4 xamp.xinput.sf xamp.vbp vdda vdda copy_pmos w=50u l=5u
xcopy_msa1 xamp.f1 xamp.vbn 0 0 copy_nmos w=26.17u l=8u
xcopy_msb1 xamp.f2 xamp.vbn 0 0 copy_nmos w=26.17u l=8u
xcopy_mca xamp.xinput.c1 xamp.vcn xamp.f1 0 copy_nmos w=10u l=1u
xcopy_mcb xamp.xinput.c2 xamp.vcn xamp.f2 0 copy_nmos w=10u l=1u
xcopy_mn1a xamp.o1 xamp.sa_n xamp.xinput.c1 0 copy_nmos w=5u l=0.5u
xcopy_mn1b xamp.o2 xamp.sa_n xamp.xinput.c2 0 copy_nmos w=5u l=0.5u
xcopy_mua xamp.xinput.t1 xamp.vtop vdda vdda copy_pmos w=40u l=4u
xcopy_mub xamp.xinput.t2 xamp.vtop vdda vdda copy_pmos w=40u l=4u
xcopy_mp1a xamp.o1 xamp.sa_p xamp.xinput.t1 vdda copy_pmos w=20u l=0.5u
xcopy_mp1b xamp.o2 xamp.sa_p xamp.xinput.t2 vdda copy_pmos w=20u l=0.5u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* HEADROOM
* Vds - Vdsat of the current sources and the cascodes that conduct in phase A,
* in the amplifier, the bias and the ripple loop. The input stage's are read
* on their copies.
echo > headroom.txt
foreach device xcopy_mtb1.xm.nsg13_hv_pmos xcopy_mtb4.xm.nsg13_hv_pmos xcopy_mtf1.xm.nsg13_hv_pmos
+ xcopy_mtf4.xm.nsg13_hv_pmos xcopy_msa1.xm.nsg13_hv_nmos xcopy_msb1.xm.nsg13_hv_nmos xcopy_mca.xm.nsg13_hv_nmos
+ xcopy_mcb.xm.nsg13_hv_nmos xcopy_mn1a.xm.nsg13_hv_nmos xcopy_mn1b.xm.nsg13_hv_nmos xcopy_mua.xm.nsg13_hv_pmos
+ xcopy_mub.xm.nsg13_hv_pmos xcopy_mp1a.xm.nsg13_hv_pmos xcopy_mp1b.xm.nsg13_hv_pmos
+ xamp.xsecond.xmla1.nsg13_hv_nmos xamp.xsecond.xmlb1.nsg13_hv_nmos xamp.xsecond.xmqts.nsg13_hv_nmos
+ xamp.xsecond.xmqtr1.nsg13_hv_nmos xamp.xbias.xmp1.nsg13_hv_pmos xamp.xbias.xmp3.nsg13_hv_pmos xamp.xbias.xmp4.nsg13_hv_pmos
+ xamp.xbias.xmp5.nsg13_hv_pmos xamp.xbias.xmp10.nsg13_hv_pmos xamp.xbias.xmn3.nsg13_hv_nmos
+ xamp.xbias.xmn3c.nsg13_hv_nmos xamp.xbias.xmn7.nsg13_hv_nmos xamp.xbias.xmn8.nsg13_hv_nmos
+ xamp.xrrl.xmt1.nsg13_hv_pmos xamp.xrrl.xmf1.nsg13_hv_pmos xamp.xrrl.xmf2.nsg13_hv_pmos
+ xamp.xrrl.xmt2.nsg13_hv_pmos xamp.xrrl.xmt3.nsg13_hv_pmos
  set path = "@n.$device"
  let margin = {$path}[vds] - {$path}[vdss]
  echo "$device $&margin" >> headroom.txt
end

* DIFFERENTIAL LOOP
alter vzp ac = 0.5
alter vzn ac = -0.5
ac dec 20 0.01 100meg
let amplifier = v(ap) - v(an)
let load = v(bp) - v(bn)
let feedback = v(fbp) - v(fbn)
wrdata diff_voltage.txt amplifier load feedback
alter vzp ac = 0
alter vzn ac = 0
alter izp ac = 0.5
alter izn ac = -0.5
ac dec 20 0.01 100meg
let back = i(vzp) - i(vzn)
wrdata diff_current.txt back

* COMMON-MODE LOOP
alter izp ac = 0
alter izn ac = 0
alter vzp ac = 0.5
alter vzn ac = 0.5
ac dec 20 0.01 100meg
let amplifier = v(ap) + v(an)
let load = v(bp) + v(bn)
let feedback = v(fbp) + v(fbn)
wrdata cm_voltage.txt amplifier load feedback
alter vzp ac = 0
alter vzn ac = 0
alter izp ac = 0.5
alter izn ac = 0.5
ac dec 20 0.01 100meg
let back = i(vzp) + i(vzn)
wrdata cm_current.txt back

* LOAD SWEEP
* The differential loop at heavier loads, for the largest load that keeps
* the phase margin.
echo > loads.txt
foreach cap 22p 47p 100p 220p 470p 1n
  alter cloadp = $cap
  alter cloadn = $cap
  alter izp ac = 0
  alter izn ac = 0
  alter vzp ac = 0.5
  alter vzn ac = -0.5
  ac dec 10 100 100meg
  let amplifier = v(ap) - v(an)
  let load = v(bp) - v(bn)
  let feedback = v(fbp) - v(fbn)
  wrdata load_{$cap}_voltage.txt amplifier load feedback
  alter vzp ac = 0
  alter vzn ac = 0
  alter izp ac = 0.5
  alter izn ac = -0.5
  ac dec 10 100 100meg
  let back = i(vzp) - i(vzn)
  wrdata load_{$cap}_current.txt back
  echo "$cap" >> loads.txt
end
.endc
.end
