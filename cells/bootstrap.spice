* ------------------------------------------------------------------------------
* bootstrap.spice     bootstrapped NMOS sampling switch
* ------------------------------------------------------------------------------

.subckt bootstrap vin vout track vdd vss

* track complement
XMi1n trackb track vss vss  sg13_lv_nmos w=0.5u l=0.13u
XMi1p trackb track vdd vdd  sg13_lv_pmos w=1u   l=0.13u

* bottom-plate release, late on the falling edge of track
* bot must not be pulled to vss while the switch still conducts, because
* XMin would then short vin to vss through XMb before the sample is held
XMd1n trackd1 track vss vss    sg13_lv_nmos w=0.3u l=0.13u
XMd1p trackd1 track vdd vdd    sg13_lv_pmos w=0.5u l=0.5u
XMd2n trackd2 trackd1 vss vss  sg13_lv_nmos w=0.3u l=0.5u
XMd2p trackd2 trackd1 vdd vdd  sg13_lv_pmos w=0.5u l=0.13u
XMo1p bgate1 track vdd vdd     sg13_lv_pmos w=1u   l=0.13u
XMo2p bgate trackd2 bgate1 vdd sg13_lv_pmos w=1u   l=0.13u
XMo1n bgate track vss vss      sg13_lv_nmos w=0.5u l=0.13u
XMo2n bgate trackd2 vss vss    sg13_lv_nmos w=0.5u l=0.13u

* sampling switch
* 24 um: an estimated 70 ohm at slow with the 0.84 V of boosted overdrive (NMOS at
* 860 ohm um with 1.08 V of gate drive, tables/switch_ron.csv), so the
* tracking time constant against the 4 pF hold capacitance stays near 0.3 ns
XMs   vin gate vout vss     sg13_lv_nmos w=24u  l=0.13u ng=12

* boost capacitor
* 12 x 12 um, about 0.22 pF against some 60 fF on gate, top and bot, so the
* gate sits about 0.84 V above vin at slow
XCb   top bot cap_cmim w=12u l=12u

* hold: bot to vss, top to vdd, gate to vss
* the nwells of the top-side PMOS sit on top, the highest node
XMb   bot bgate vss vss     sg13_lv_nmos w=2u   l=0.13u
XMt   top gate vdd top      sg13_lv_pmos w=2u   l=0.13u
XMg1  gate vdd gmid vss     sg13_lv_nmos w=4u   l=0.13u ng=2
XMg2  gmid trackb vss vss   sg13_lv_nmos w=4u   l=0.13u ng=2

* track: bot to vin, top to gate
* gctl follows bot through XMk, so the top switch XMp keeps its gate drive;
* XMx holds gctl at top in hold, and loses to XMk at the start of track.
* XMk passes bot only up to about vdd - 0.5 V, so XMp sees up to about
* 1.5 V from gate to source near the top of the input range. Oxide stress
* of the boosted nodes is not checked by any bench here.
XMin  bot gate vin vss      sg13_lv_nmos w=4u   l=0.13u ng=2
XMp   gate gctl top top     sg13_lv_pmos w=4u   l=0.13u ng=2
XMx   gctl gate top top     sg13_lv_pmos w=0.3u l=0.13u
XMk   gctl track bot vss    sg13_lv_nmos w=1u   l=0.13u

* wire loads
Xw1   gate vss cparasitic c=2f
Xw2   top  vss cparasitic c=2f
Xw3   bot  vss cparasitic c=2f
Xw4   vout vss cparasitic c=3f

.ends bootstrap
