* ------------------------------------------------------------------------------
* stage.spice   1.5-bit MDAC stage with calibration trim
* ------------------------------------------------------------------------------

.include tgate.spice
.include bootstrap.spice
.include trim_array.spice
.include capdac.spice
.include core.spice
.include bias.spice
.include ota.spice
.include cmfb.spice
.include strongarm.spice
.include preamp.spice
.include nonoverlap.spice
.include decode.spice

.subckt stage vdd vss vinp vinn vrefp vrefn vcm iref clk en cal pol
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 voutp voutn dhi dlo cmp

* ------------------------------------------------------------------------------
* Clocks and mode gating
* ------------------------------------------------------------------------------

xclock  vdd vss clk en ph1 ph1b ph1e ph1eb ph2 ph2b nonoverlap

xcalb   calb  cal               vdd vss sg13g2_inv_1
xpolb   polb  pol               vdd vss sg13g2_inv_1
xtrack  track ph1 calb          vdd vss sg13g2_and2_1
xtrackb trackb track            vdd vss sg13g2_inv_2
xcalz   calz  ph1 cal           vdd vss sg13g2_and2_1
xcalzb  calzb calz              vdd vss sg13g2_inv_1
xcalp   calp  ph1 cal polb      vdd vss sg13g2_and3_1
xcalpb  calpb calp              vdd vss sg13g2_inv_1
xcaln   caln  ph1 cal pol       vdd vss sg13g2_and3_1
xcalnb  calnb caln              vdd vss sg13g2_inv_1

* ------------------------------------------------------------------------------
* Sub-ADC and DAC decode
* ------------------------------------------------------------------------------

* thresholds come from the references through the quarter-width pair
* The comparators latch two gates after the summing nodes open. Latched on
* ph1e itself, their kickback through the source resistance reached the
* bottom plates while the summing switches were still closing, and a
* full-scale residue came out 0.8 mV low at ff_hot.
xsubd1  ph1ed  ph1eb            vdd vss sg13g2_inv_1
xsubd2  ph1ebd ph1ed            vdd vss sg13g2_inv_1
xhi     vdd vss vinp vinn vrefp vrefn ph1ebd dhi dhib strongarm
xlo     vdd vss vinp vinn vrefn vrefp ph1ebd dlo dlob strongarm
xdecode vdd vss dhi dhib dlo dlob cal pol ph2 selp selpb selz selzb seln selnb decode

* ------------------------------------------------------------------------------
* Amplifier core
* ------------------------------------------------------------------------------

* Cf of the positive side feeds the OTA input that inverts voutp
xcore   vdd vss iref en vcm sump sumn voutn voutp vcmi vbn cmfb cmfb ph1 ph1b core

* ------------------------------------------------------------------------------
* Capacitors and bottom-plate switches
* ------------------------------------------------------------------------------

xcapdac vdd vss vinp vinn vrefp vrefn vcm vcmi sump sumn voutp voutn
+ track trackb ph1e ph1eb ph2 ph2b selp selpb seln selnb selz selzb
+ calz calzb calp calpb caln calnb trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 capdac


* ------------------------------------------------------------------------------
* Zero comparison
* ------------------------------------------------------------------------------

* The preamp runs only in calibration. Powered in amplify, its input pair's
* gate-drain capacitance, multiplied by its gain, pulled a tail from the
* outputs with the time constant of its output pole (14 ns), 0.7 mV at 42 ns
* at ff_cold.
xpreen  preen en cal            vdd vss sg13g2_and2_1
xpre    vdd vss voutp voutn prep pren vbn preen preamp
xzero   vdd vss prep pren vcm vcm ph2b cmp cmpb strongarm

* preamp reset until about 33 ns into ph2, calibration only
* The output jump at the start of amplify reverses with pol. What the
* residue still holds of it when the short opens decays with the 8 ns
* preamp pole, slower than the residue, and reaches the latch as an offset
* that reverses with pol: 330 uV at ss_hot with the short opened 20 ns in.
* The release comes from a ramp that a sink of bias units draws on a MIM
* capacitor, so it follows iref and C vdd instead of a resistor, and falls
* 32 to 36 ns in at the corners. The ramp recharges in ph1, closing the
* short 5 to 8 ns after the latch has decided. Outside calibration the
* release would kick the full-scale residue through the preamp input
* capacitance, so the short stays open there.
xmrch   pramp ph2  vdd   vdd    sg13_lv_pmos w=1u l=2u ng=1     $ weak, so the short closes well after the latch
xmrsw   pramp ph2  psrc  vss    sg13_lv_nmos w=1u l=0.13u ng=1  $ ramp runs in ph2 only
xmrsa   psrc  vbn  pmid  vss    sg13_lv_nmos w=2u l=1u ng=1     $ two bias units in series, about 5 uA
xmrsb   pmid  vbn  vss   vss    sg13_lv_nmos w=2u l=1u ng=1
xcramp  pramp vss               cap_cmim w=13.5u l=13.5u        $ 0.28 pF, crosses vdd/2 about 33 ns in
xprmb   prmb  pramp             vdd vss sg13g2_inv_1
xprst   prst  prmb  calb        vdd vss sg13g2_nor2_1
xprstb  prstb prst              vdd vss sg13g2_inv_1
xpshort vdd vss prep pren prst prstb tgate wn=4u wp=8u          $ nmos carries the short at ss, where the pmos is near off

* ------------------------------------------------------------------------------
* Wiring between blocks
* ------------------------------------------------------------------------------

xwires  vss sump sumn voutp voutn vcmi vbn cmfb
+ ph1 ph1b ph1e ph1eb ph2 ph2b track trackb selp selpb seln selnb selz selzb
+ calz calzb calp calpb caln calnb trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 stage_wires
.ends stage

* Loads of the nets between leaf blocks, in a subcircuit of their own so that
* the model's decks and the noise bench load capdac and the core as the stage
* does. The lengths run between the blocks' edges, because each block brings
* its own wiring with its extraction. They follow the floorplan: the halves
* mirrored about a horizontal axis, capdac (up to 160 um square) on the
* summing-node side of the core (160 um square) with the input pair on the
* axis, and the comparators and clocks on the far side, the preamp next to
* the outputs.
.subckt stage_wires vss sump sumn voutp voutn vcmi vbn cmfb
+ ph1 ph1b ph1e ph1eb ph2 ph2b track trackb selp selpb seln selnb selz selzb
+ calz calzb calp calpb caln calnb trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0

* Capacitance per um from Magic's extraction of 100 um wires with the kit's
* nominal rules (ihp-sg13g2-extract.tech). A line beside another signal
* counts that coupling as load.
.param shielded_per_um = 0.252f  $ metal4 0.2 um, vss lines 0.4 um away on both sides
.param bus_per_um      = 0.252f  $ metal4 0.2 um in a bus at 0.6 um pitch
.param trunk_per_um    = 0.031f  $ metal5 0.3 um, to substrate
.param pair_per_um     = 0.166f  $ metal5 0.3 um, to the other trunk 0.3 um away

* Lengths, um, with the line each runs as
.param sum_length    = 20    $ shielded, across the gap where capdac meets the core at the axis, with a jog between pins
.param out_length    = 200   $ pair, across the core from capdac's feedback switches to the preamp
.param vcmi_length   = 40    $ shielded, from the core's edge to the summing-node resets of both halves
.param vbn_length    = 200   $ shielded, across the core from the bias to the preamp and the ramp sink
.param cmfb_length   = 40    $ shielded, between two pins on the same edge of the core
.param short_length  = 100   $ bus, from the clocks to the output short, halfway across the core
.param switch_length = 200   $ bus, from the clocks and the trim pins across the core to capdac

* summing nodes, shielded
xwsp    sump  vss               cparasitic c={sum_length * shielded_per_um}
xwsn    sumn  vss               cparasitic c={sum_length * shielded_per_um}

* outputs, run as a pair
xwop    voutp vss               cparasitic c={out_length * trunk_per_um}
xwon    voutn vss               cparasitic c={out_length * trunk_per_um}
xwoo    voutp voutn             cparasitic c={out_length * pair_per_um}
* Output-to-summing coupling, 0.15 fF for a few crossings of shielded lines.
* It adds to Cf in amplify only, so the search cannot see it.
xcop    voutp sump              cparasitic c=0.15f
xcon    voutn sumn              cparasitic c=0.15f

* bias and common-mode nets, shielded
xwcmi   vcmi  vss               cparasitic c={vcmi_length * shielded_per_um}
xwbn    vbn   vss               cparasitic c={vbn_length * shielded_per_um}
xwcmfb  cmfb  vss               cparasitic c={cmfb_length * shielded_per_um}

* phases
xwph1   ph1   vss               cparasitic c={short_length * bus_per_um}
xwph1b  ph1b  vss               cparasitic c={short_length * bus_per_um}
xwph1e  ph1e  vss               cparasitic c={switch_length * bus_per_um}
xwph1eb ph1eb vss               cparasitic c={switch_length * bus_per_um}
xwph2   ph2   vss               cparasitic c={switch_length * bus_per_um}
xwph2b  ph2b  vss               cparasitic c={switch_length * bus_per_um}
xwtr    track vss               cparasitic c={switch_length * bus_per_um}
xwtrb   trackb vss              cparasitic c={switch_length * bus_per_um}

* DAC and calibration selects
xwselp  selp  vss               cparasitic c={switch_length * bus_per_um}
xwselpb selpb vss               cparasitic c={switch_length * bus_per_um}
xwseln  seln  vss               cparasitic c={switch_length * bus_per_um}
xwselnb selnb vss               cparasitic c={switch_length * bus_per_um}
xwselz  selz  vss               cparasitic c={switch_length * bus_per_um}
xwselzb selzb vss               cparasitic c={switch_length * bus_per_um}
xwcalz  calz  vss               cparasitic c={switch_length * bus_per_um}
xwcalzb calzb vss               cparasitic c={switch_length * bus_per_um}
xwcalp  calp  vss               cparasitic c={switch_length * bus_per_um}
xwcalpb calpb vss               cparasitic c={switch_length * bus_per_um}
xwcaln  caln  vss               cparasitic c={switch_length * bus_per_um}
xwcalnb calnb vss               cparasitic c={switch_length * bus_per_um}

* trim code
xwt7    trim7 vss               cparasitic c={switch_length * bus_per_um}
xwt6    trim6 vss               cparasitic c={switch_length * bus_per_um}
xwt5    trim5 vss               cparasitic c={switch_length * bus_per_um}
xwt4    trim4 vss               cparasitic c={switch_length * bus_per_um}
xwt3    trim3 vss               cparasitic c={switch_length * bus_per_um}
xwt2    trim2 vss               cparasitic c={switch_length * bus_per_um}
xwt1    trim1 vss               cparasitic c={switch_length * bus_per_um}
xwt0    trim0 vss               cparasitic c={switch_length * bus_per_um}
.ends stage_wires
