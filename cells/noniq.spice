* noniq channel

.subckt noniq vdd vss vcm in ibias iref clk pda az bz ba flip up dn rng cmp

* logic drivers
* Each control from the logic reaches the analog blocks through two inverters,
* as from a standard cell, so every block sees real edges and a real drive.
XDPD1 pdm pda vdd vss noniq_buf1
XDPD2 pd pdm vdd vss noniq_buf1
XDAZ1 azm az vdd vss noniq_buf1
XDAZ2 azi azm vdd vss noniq_buf1
XDFL1 flm flip vdd vss noniq_buf1
XDFL2 fli flm vdd vss noniq_buf1
XDUP1 upm up vdd vss noniq_buf1
XDUP2 upi upm vdd vss noniq_buf1
XDDN1 dnm dn vdd vss noniq_buf1
XDDN2 dni dnm vdd vss noniq_buf1
XDRG1 rgm rng vdd vss noniq_buf1
XDRG2 rgi rgm vdd vss noniq_buf1
XDBZ1 bzm bz vdd vss noniq_buf1
XDBZ2 bzi bzm vdd vss noniq_buf1
XDBA1 bam ba vdd vss noniq_buf1
XDBA2 bai bam vdd vss noniq_buf1

* comparator clock, stopped in power-down
XDCK1 ckm clk vdd vss noniq_buf1
XDCK2 cki ckm pd vdd vss noniq_nor2

* IN tie, released by the first CLK rise after pd falls
* The pair is skewed to come up tied. Before the logic has run (at power-up, or
* at the operating point of a co-simulated bench) pd can be low with CLK low, and
* an even pair then rests half on at its metastable point.
XTIE1 tie cki tieb vdd vss noniq_nor2
XTIE2 tieb pd tie vdd vss noniq_nor2_weak

* blocks
XBIAS ibias icmp ptail nbias ncas pcas pd vdd vss bias
XBUF in sum vcm ptail bzi bai pd vdd vss inbuf
XINT sum out out vcm p0 p0b p1 p1b aze azeb azs azsb ins insb pd tie ptail nbias ncas pcas vdd vss integrator
XCLK fli azi pd p0 p0b p1 p1b aze azeb azs azsb ins insb vdd vss clkgen
XCMP out vcm cki pd icmp cmp vdd vss comparator
XREF iref sum vcm upi dni rgi pd vdd vss refsrc

* wiring
CWP0 p0 vss 10f
CWP1 p1 vss 10f
CWAZ azs vss 10f
CWIN ins vss 5f
CWTI tie vss 5f
CWCK cki vss 10f
CWSUM sum vss 20f
CWPD pd vss 20f

.ends noniq

.subckt noniq_buf1 y a vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.5 cuts the off current at ff_hot to well under 1 nA; edges stay near 1 ns
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet for balanced edges
CW y vss 2f
.ends noniq_buf1

.subckt noniq_nor2 y a b vdd vss
XNA y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for low leakage, as in noniq_buf1
XNB y b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as XNA
XPA m a vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ two in series, so twice the inverter's pfet
XPB y b m vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ same as XPA
CW y vss 2f
CM m vss 1f
.ends noniq_nor2

.subckt noniq_nor2_weak y a b vdd vss
XNA y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as in noniq_nor2
XNB y b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as in noniq_nor2
XPA m a vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a sixteenth of the noniq_nor2 pull-up, so the output loses to its partner at start
XPB y b m vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as XPA; the output has half a clock to rise while cki holds tie low
CW y vss 2f
CM m vss 1f
.ends noniq_nor2_weak
