* The bench around one Akela-RX receiver, shared by the decks in benches/ (not part of the IP).
*   rxenv: photodiode model, slicer load, reference current, and the logic inputs through kit buffers
*   rxb:      rxenv + akela_rx (the product's top level)
*   rxb_open: rxenv + akela_rx_open (loop-break points brought out, for benches/stab.sp only)
*   rxb_hi_supply: rxb with the hi pin's buffer on its own supply vbb_hi (benches/hi_ripple.sp only)
* Supplies: vdd feeds the IP alone; vbb feeds the bench's buffers and vrs the reference current, so
* that the IP's supply current is read from vdd alone. The hi buffer sits on vbb_hi, which is vbb
* except in rxb_hi_supply.
* Logic inputs *_s are ideal levels or pulses; each reaches the IP through a kit buffer (real edges,
* real source impedance). Light current flows INTO node light (a photodiode's anode current).

.subckt rxenv vdd vbb vbb_hi vss light in outp outn iref en_s en clk_s clk rst_s rst_n hi_s hi
+ fc3_s fc2_s fc1_s fc0_s fc3 fc2 fc1 fc0
* photodiode bench model (specification, section 3): 100 fF junction, 50 ohm, 50 fF pad
Cpd   light vss 100f
Rpd   light in  50
Cpad  in    vss 50f
* slicer load, 50 fF per side
Cslp  outp vss 50f
Csln  outn vss 50f
* reference current: 50 uA into the pin from its own supply, through a PMOS mirror, so that the pin
* rises toward that supply and carries no current when the receiver opens its path asleep. L 8u and a
* low overdrive keep it within 1 % of 50 uA from ss_cold (0.5 V across it) to ff_cold (0.9 V)
Vrs   vrs vss {vdd}
Iref  rd vss 50u
XMrd  rd rd vrs vrs sg13_lv_pmos w=80u l=8u ng=8 m=1
XMro  iref_m rd vrs vrs sg13_lv_pmos w=80u l=8u ng=8 m=1
Vrefpin iref_m iref 0
* logic inputs through kit buffers on the bench supply
xben  en    en_s  vbb vss sg13g2_buf_4
xbclk clk   clk_s vbb vss sg13g2_buf_4
xbrst rst_n rst_s vbb vss sg13g2_buf_1
xbhi  hi    hi_s  vbb_hi vss sg13g2_buf_1
xbf3  fc3   fc3_s vbb vss sg13g2_buf_1
xbf2  fc2   fc2_s vbb vss sg13g2_buf_1
xbf1  fc1   fc1_s vbb vss sg13g2_buf_1
xbf0  fc0   fc0_s vbb vss sg13g2_buf_1
.ends rxenv

.subckt rxb vdd vbb vss light outp outn en_s clk_s rst_s hi_s fc3_s fc2_s fc1_s fc0_s ready
xenv vdd vbb vbb vss light in outp outn iref en_s en clk_s clk rst_s rst_n hi_s hi
+ fc3_s fc2_s fc1_s fc0_s fc3 fc2 fc1 fc0 rxenv
xrx vdd vss iref in outp outn en clk rst_n hi fc3 fc2 fc1 fc0 ready akela_rx
.ends rxb

.subckt rxb_open vdd vbb vss light outp outn en_s clk_s rst_s hi_s fc3_s fc2_s fc1_s fc0_s ready
+ g gi rep_fb rep_g cor_ocl cor_fb cor_pa srv_o srv
xenv vdd vbb vbb vss light in outp outn iref en_s en clk_s clk rst_s rst_n hi_s hi
+ fc3_s fc2_s fc1_s fc0_s fc3 fc2 fc1 fc0 rxenv
xrx vdd vss iref in outp outn en clk rst_n hi fc3 fc2 fc1 fc0 ready
+ g gi rep_fb rep_g cor_ocl cor_fb cor_pa srv_o srv akela_rx_open
.ends rxb_open

.subckt rxb_hi_supply vdd vbb vbb_hi vss light outp outn en_s clk_s rst_s hi_s fc3_s fc2_s fc1_s fc0_s ready
xenv vdd vbb vbb_hi vss light in outp outn iref en_s en clk_s clk rst_s rst_n hi_s hi
+ fc3_s fc2_s fc1_s fc0_s fc3 fc2 fc1 fc0 rxenv
xrx vdd vss iref in outp outn en clk rst_n hi fc3 fc2 fc1 fc0 ready akela_rx
.ends rxb_hi_supply
