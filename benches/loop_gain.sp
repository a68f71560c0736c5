violet-chop loop gain: differential and common-mode loops at gain 8, 10 pF on each output, held in phase A
.include ../spice/violet_chop.spice
.include fixture.inc

* Both loops close through outp/outn between the amplifier and the divider,
* which also holds the common-mode sense. Middlebrook's double injection
* there gives each loop gain: a series voltage and a shunt current, in turn.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vsig sig 0 0
xbridge vdda 0 sig inp inn bridge
xpins vddd 0 range trim64_4 trim64_3 trim64_2 trim64_1 trim64_0 trim8_4 trim8_3 trim8_2 trim8_1 trim8_0
+ static_pins range_bit = 0

xamp vdda 0 vddd inp inn ap an fbp fbn cm vddd 0 vddd 0 0 range
+ trim64_4 trim64_3 trim64_2 trim64_1 trim64_0 trim8_4 trim8_3 trim8_2 trim8_1 trim8_0
+ rng rng_b c64_4 c64_4b c64_3 c64_3b c64_2 c64_2b c64_1 c64_1b c64_0 c64_0b
+ c8_4 c8_4b c8_3 c8_3b c8_2 c8_2b c8_1 c8_1b c8_0 c8_0b chop_amplifier

* INJECTION
vzp bp ap dc 0 ac 0
vzn bn an dc 0 ac 0
izp 0 bp dc 0 ac 0
izn 0 bn dc 0 ac 0

xdivider bp bn fbp fbn cm rng rng_b c64_4 c64_4b c64_3 c64_3b c64_2 c64_2b c64_1 c64_1b c64_0 c64_0b
+ c8_4 c8_4b c8_3 c8_3b c8_2 c8_2b c8_1 c8_1b c8_0 c8_0b vdda 0 feedback_divider
cloadp bp 0 10p
cloadn bn 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* HEADROOM
* Vds - Vdsat of the current sources and the cascodes that conduct in phase A,
* in the amplifier and in the bias.
echo > headroom.txt
foreach device xinput.xmtb1.nsg13_hv_pmos xinput.xmtb4.nsg13_hv_pmos xinput.xmtf1.nsg13_hv_pmos xinput.xmtf4.nsg13_hv_pmos
+ xinput.xmsa1.nsg13_hv_nmos xinput.xmsb1.nsg13_hv_nmos xinput.xmca.nsg13_hv_nmos xinput.xmcb.nsg13_hv_nmos
+ xinput.xmn1a.nsg13_hv_nmos xinput.xmn1b.nsg13_hv_nmos xinput.xmua.nsg13_hv_pmos xinput.xmub.nsg13_hv_pmos
+ xinput.xmp1a.nsg13_hv_pmos xinput.xmp1b.nsg13_hv_pmos xsecond.xmla1.nsg13_hv_nmos xsecond.xmlb1.nsg13_hv_nmos
+ xsecond.xmqts.nsg13_hv_nmos xsecond.xmqtr1.nsg13_hv_nmos xbias.xmp1.nsg13_hv_pmos xbias.xmp3.nsg13_hv_pmos xbias.xmp4.nsg13_hv_pmos
+ xbias.xmp5.nsg13_hv_pmos xbias.xmp10.nsg13_hv_pmos xbias.xmn3.nsg13_hv_nmos xbias.xmn3c.nsg13_hv_nmos
+ xbias.xmn7.nsg13_hv_nmos xbias.xmn8.nsg13_hv_nmos
  set path = "@n.xamp.$device"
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
.endc
.end
