* TRIAL SLICER
* One slicer behind the hybrid's Thevenin resistances at its resting level: 31 ohm and
* 150 fF at pad, 123 ohm and 40 fF at ref (the hybrid_dc and caps figures at tt). The bench
* drives pad_s and ref_s, and sets the trim codes as voltages on cn and cp (33 V for code 33),
* so that a search can change them between words.
.subckt trial ck pad_s ref_s cn cp q qb vdd vss pad_ohm=31 ref_ohm=123
rpad pad_s pad {pad_ohm}
cpad pad vss 150f
rref ref_s ref {ref_ohm}
cref ref vss 40f

* trim bits, held through 1 kohm as the core's flops hold them
bn5 n5_s vss v = {vdd}*(floor((v(cn) + 0.5)/32) - 2*floor((v(cn) + 0.5)/64))
bn4 n4_s vss v = {vdd}*(floor((v(cn) + 0.5)/16) - 2*floor((v(cn) + 0.5)/32))
bn3 n3_s vss v = {vdd}*(floor((v(cn) + 0.5)/8) - 2*floor((v(cn) + 0.5)/16))
bn2 n2_s vss v = {vdd}*(floor((v(cn) + 0.5)/4) - 2*floor((v(cn) + 0.5)/8))
bn1 n1_s vss v = {vdd}*(floor((v(cn) + 0.5)/2) - 2*floor((v(cn) + 0.5)/4))
bn0 n0_s vss v = {vdd}*(floor(v(cn) + 0.5) - 2*floor((v(cn) + 0.5)/2))
bp5 p5_s vss v = {vdd}*(floor((v(cp) + 0.5)/32) - 2*floor((v(cp) + 0.5)/64))
bp4 p4_s vss v = {vdd}*(floor((v(cp) + 0.5)/16) - 2*floor((v(cp) + 0.5)/32))
bp3 p3_s vss v = {vdd}*(floor((v(cp) + 0.5)/8) - 2*floor((v(cp) + 0.5)/16))
bp2 p2_s vss v = {vdd}*(floor((v(cp) + 0.5)/4) - 2*floor((v(cp) + 0.5)/8))
bp1 p1_s vss v = {vdd}*(floor((v(cp) + 0.5)/2) - 2*floor((v(cp) + 0.5)/4))
bp0 p0_s vss v = {vdd}*(floor(v(cp) + 0.5) - 2*floor((v(cp) + 0.5)/2))
rn5 n5_s n5 1k
rn4 n4_s n4 1k
rn3 n3_s n3 1k
rn2 n2_s n2 1k
rn1 n1_s n1 1k
rn0 n0_s n0 1k
rp5 p5_s p5 1k
rp4 p4_s p4 1k
rp3 p3_s p3 1k
rp2 p2_s p2 1k
rp1 p1_s p1 1k
rp0 p0_s p0 1k

* this slicer's share of the lane's 50 uA reference
iref vdd iref 12.5u
xs pad ref ck n5 n4 n3 n2 n1 n0 p5 p4 p3 p2 p1 p0 iref q qb vdd vss slicer
.ends

* EDGE SLICER TRIAL
* The edge slicer as on the clock wire: pad behind the same source as a trial slicer's,
* against edge_ref's VDD/2, which also comes out on ref.
.subckt edge_trial ck pad_s ref q qb vdd vss
rpad pad_s pad 31
cpad pad vss 150f
xref ref vdd vss edge_ref
xs pad ref ck q qb vdd vss edge_slicer
.ends

* LOADS OF THE LANE
* des4's input inverter on a slicer's q. A phase of clk_div carries a slicer's clock input
* and, on ck0 and ck2, des4's clock pins, for which clk_div gives ck1 and ck3 dummy gates of
* its own. These stand in where a bench has no slicer or des4 on a phase.
.subckt des4_input q vdd vss
xmp out q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xmn out q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends

.subckt des4_clock ck vdd vss
xmn vss ck vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xmp vdd ck vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 m=1
.ends

* The slicer's gates on clk: 13 um of NMOS in six fingers, 4.5 um of PMOS in four, and its
* 10 fF of clock wire.
.subckt slicer_clock ck vdd vss
xmn vss ck vss vss sg13_lv_nmos w=13u l=0.13u ng=6 m=1
xmp vdd ck vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=4 m=1
xcw ck vss cparasitic C=10f
.ends
