* ------------------------------------------------------------------------------
* bootstrap.spice     bootstrapped NMOS sampling switch
* ------------------------------------------------------------------------------

.subckt bootstrap vin vout track vdd vss

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* XMp is switched in a fixed order. On the rising track, XMh lets go of
* gctl and trackb stops the gate discharge before tracka closes XMka and
* XMq, so XMp never feeds a gate that is still held at vss. On the falling
* track, XMh and XMk turn XMp off one stage before trackb starts the
* discharge, so the gate is emptied into vss and not out of the boost
* capacitor. trackd2 then hands bot from XMj to XMb.

* track complement, and track again one stage later
XMi1n trackb  track   vss vss  sg13_lv_nmos w=0.5u  l=0.13u
XMi1p trackb  track   vdd vdd  sg13_lv_pmos w=1u    l=0.13u
XMi2n tracka  trackb  vss vss  sg13_lv_nmos w=0.5u  l=0.13u
XMi2p tracka  trackb  vdd vdd  sg13_lv_pmos w=1u    l=0.13u

* late track
* the long XMd1p and 6.3 fF set the delay of the falling edge, and the
* capacitor also damps the kick of track into trackd1
XMd1n trackd1 track   vss vss  sg13_lv_nmos w=0.3u  l=0.13u
XMd1p trackd1 track   vdd vdd  sg13_lv_pmos w=0.5u  l=0.5u
XCd   trackd1 vss     cap_cmim w=2u l=2u
* short and 0.5 um, so that the fall of bgate cannot pull trackd2 below vss
XMd2n trackd2 trackd1 vss vss  sg13_lv_nmos w=0.5u  l=0.13u
XMd2p trackd2 trackd1 vdd vdd  sg13_lv_pmos w=0.5u  l=0.13u

* bottom-plate hold, NOR of track and trackd2
XMo1p bgate1  track   vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
XMo2p bgate   trackd2 bgate1 vdd  sg13_lv_pmos w=1u    l=0.13u
XMo1n bgate   track   vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
XMo2n bgate   trackd2 vss    vss  sg13_lv_nmos w=0.5u  l=0.13u

* ------------------------------------------------------------------------------
* Switch and boost capacitor
* ------------------------------------------------------------------------------

* sampling switch
* 24 um: 59 ohm at a 0.2 V input and 143 ohm at 1.0 V in track at slow
* (10 uA drawn from the held node), so the tracking time constant with the
* 50 ohm source and the 4 pF hold capacitance stays below 1 ns
XMs   vin  gate vout vss  sg13_lv_nmos w=24u   l=0.13u ng=12

* boost capacitor
* 15 x 15 um, about 0.34 pF, so the gate sits 0.91 V (1.0 V input) to
* 0.93 V (0.2 V input) above vin at slow and 1.07 to 1.10 V at ff, 1.32 V,
* -20 C. Top carries the nwell of XMt. With a 12 um plate (1.00 V of boost
* there) top stayed 0.2 V below vdd through track at a 0.15 V input, which
* forward-biased XMt's source. It now stays within 0.07 V of vdd.
XCb   top  bot  cap_cmim w=15u l=15u

* ------------------------------------------------------------------------------
* Hold: bot to vss, top to vdd, gate to vss
* ------------------------------------------------------------------------------

* weak and long, so that bot falls no faster than XMt refills top; a fast
* pull took top below vdd and forward-biased XMt's drain. The capacitor is
* still recharged within about 20 ns of the 158 ns hold at slow
XMb   bot  bgate  vss  vss  sg13_lv_nmos w=0.3u  l=0.5u
* the nwells of the top-side PMOS sit on top, the highest node in track
XMt   top  gate   vdd  top  sg13_lv_pmos w=1u    l=0.13u
* XMg1 keeps the drain of XMg2 below vdd while the gate is boosted
XMg1  gate vdd    gmid vss  sg13_lv_nmos w=4u    l=0.13u ng=2
XMg2  gmid trackb vss  vss  sg13_lv_nmos w=4u    l=0.13u ng=2

* ------------------------------------------------------------------------------
* Track: bot to vin, top to gate
* ------------------------------------------------------------------------------

* takes the gate to about vdd - 0.5 V from vdd while XMt still holds top,
* so bot is not dragged below vss before XMin conducts
XMq   vdd  tracka  gate vss  sg13_lv_nmos w=1u   l=0.13u
XMin  bot  gate    vin  vss  sg13_lv_nmos w=4u   l=0.13u ng=2
* holds bot at vin through the rise and the fall of the gate, whose kick
* would otherwise pull bot below vss at low inputs
XMj   bot  trackd2 vin  vss  sg13_lv_nmos w=1u   l=0.13u
* half the first cut's width, so that less of the gate's fall reaches gctl;
* the gate still reaches 95 % of its boost within 2 ns of track at slow
XMp   gate gctl    top  top  sg13_lv_pmos w=2u   l=0.13u ng=2

* gate of XMp
* XMka and XMk pull gctl to bot at the start of track and open on the
* falling track, before XMh pulls gctl up. They pass only up to about
* vdd - 0.5 V, so the boosted XMf carries gctl the rest of the way to vin,
* which holds XMp's gate-source voltage at the boost. XMf only follows the
* input, and is weak so that XMh overrides it at once.
XMh   gctl track  vdd  vdd  sg13_lv_pmos w=1u    l=0.13u
XMka  gctl tracka kmid vss  sg13_lv_nmos w=1u    l=0.13u
XMk   kmid track  bot  vss  sg13_lv_nmos w=1u    l=0.13u
XMf   gctl gate   bot  vss  sg13_lv_nmos w=0.15u l=1u
* 6.3 fF, holds gctl against the kick of the gate's fall and of track's rise
XCg   gctl vdd    cap_cmim w=2u l=2u

* wire loads
Xw1   gate vss cparasitic c=2f
Xw2   top  vss cparasitic c=2f
Xw3   bot  vss cparasitic c=2f
Xw4   vout vss cparasitic c=3f
Xw5   gctl vss cparasitic c=1f

.ends bootstrap
