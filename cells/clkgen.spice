* noniq non-overlapping clock generator

.subckt clkgen flip az pd p0 p0b p1 p1b aze azeb azs azsb int intb vdd vss

* invert the inputs
Xipdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, L 0.35 because a 0.15 um pfet leaks 18 nA at ff 70 C
Xipdn pdb pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic
Xifp flipb flip vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, L 0.35 against leakage
Xifn flipb flip vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic
Xiap azinb az vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, L 0.35 against leakage
Xian azinb az vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic

* turn p0 on while flip is low and p1 is off, and throughout power-down
* Holding p0 in power-down puts Cf between SUM and OUT, which the integrator
* ties to VCM, so Cf wakes up empty.
Xg01p g01 flip vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series, as wide as the three of the p1 gate
Xg02p n0 p1late g01 vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
Xg03p n0 pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ power-down pull-up, logic size
Xg01n n0 flip g03 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ in series with Xg03n, so twice the logic size
Xg02n n0 p1late g03 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ in series with Xg03n
Xg03n g03 pdb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ opens the pull-down in power-down

* turn p1 on while flip is high and p0 is off
Xg11p g11 flipb vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
Xg12p g12 p0late g11 vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
Xg13p n1 pd g12 vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
Xg11n n1 flipb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic
Xg12n n1 p0late vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic
Xg13n n1 pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic

* turn int on while az is low and azs is off
Xgt1p gt1 az vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
Xgt2p gt2 azlate gt1 vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
Xgt3p nint pd gt2 vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
Xgt1n nint az vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic
Xgt2n nint azlate vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic
Xgt3n nint pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic

* turn azs on while az is high or aze is still on, and int is off, and throughout power-down
Xgh1p gh1 az vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
Xgh2p hold azelate gh1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
Xgh1n hold az vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic
Xgh2n hold azelate vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic
Xgz1p gz1 hold vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
Xgz2p naz intlate gz1 vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
Xgz3p naz pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ power-down pull-up
Xgz1n naz hold gz3 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ in series with Xgz3n
Xgz2n naz intlate gz3 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ in series with Xgz3n
Xgz3n gz3 pdb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ opens the pull-down in power-down

* turn aze on while az is high and azs is on, and throughout power-down
* It turns off as soon as az falls, ahead of azs. Holding both AZ phases in
* power-down keeps the held node and Cos at VCM, because a floating held node
* drifts far enough to kick IN by 0.1 V when AZ starts.
Xge1p ge1 azinb vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
Xge2p naze azoffl ge1 vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
Xge3p naze pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ power-down pull-up
Xge1n naze azinb ge3 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ in series with Xge3n
Xge2n naze azoffl ge3 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ in series with Xge3n
Xge3n ge3 pdb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ opens the pull-down in power-down

* drive the switches
* The complement switches first on both edges, so a phase is fully off when its true output falls.
Xd0ap p0b n0 vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ two W 8 pfet gates and wire, about 45 fF
Xd0an p0b n0 vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two W 8 pfet gates and wire
Xd0bp p0 p0b vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ two W 4 nfet gates and wire, about 30 fF
Xd0bn p0 p0b vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two W 4 nfet gates and wire
Xd1ap p1b n1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ two W 8 pfet gates and wire, about 45 fF
Xd1an p1b n1 vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two W 8 pfet gates and wire
Xd1bp p1 p1b vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ two W 4 nfet gates and wire, about 30 fF
Xd1bn p1 p1b vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two W 4 nfet gates and wire
Xdiap intb nint vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ one W 8 pfet gate and wire, about 25 fF
Xdian intb nint vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one W 8 pfet gate and wire
Xdibp int intb vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ one W 4 nfet gate and wire, about 20 fF
Xdibn int intb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one W 4 nfet gate and wire
Xdzap azsb naz vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ two W 8 pfet gates and wire, about 45 fF
Xdzan azsb naz vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two W 8 pfet gates and wire
Xdzbp azs azsb vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ two W 4 nfet gates and wire, about 30 fF
Xdzbn azs azsb vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two W 4 nfet gates and wire
Xdeap azeb naze vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the aze stage and wire
Xdean azeb naze vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the aze stage and wire
Xdebp aze azeb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a W 0.42 nfet and wire
Xdebn aze azeb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a W 0.42 nfet and wire

* delay the feedback
* Two long-channel inverters after each true output set the gap between phases.
Xl01p p0mid p0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the non-overlap
Xl01n p0mid p0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the non-overlap
Xl02p p0late p0mid vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel
Xl02n p0late p0mid vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel
Xl11p p1mid p1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the non-overlap
Xl11n p1mid p1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the non-overlap
Xl12p p1late p1mid vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel
Xl12n p1late p1mid vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel
Xli1p intmid int vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the non-overlap
Xli1n intmid int vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the non-overlap
Xli2p intlate intmid vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel
Xli2n intlate intmid vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel
Xlz1p azoffl azs vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel: azs inverted and delayed
Xlz1n azoffl azs vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel
Xlz2p azlate azoffl vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel
Xlz2n azlate azoffl vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel
Xle1p azemid aze vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the aze lead
Xle1n azemid aze vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the aze lead
Xle2p azelate azemid vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel
Xle2n azelate azemid vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel

* wire loads
Cw1 pdb vss 2f $ wire
Cw2 flipb vss 2f $ wire
Cw3 azinb vss 2f $ wire
Cw4 n0 vss 2f $ wire
Cw5 n1 vss 2f $ wire
Cw6 nint vss 2f $ wire
Cw7 naz vss 2f $ wire
Cw8 naze vss 2f $ wire
Cw9 hold vss 1f $ wire
Cw10 p0mid vss 1f $ wire
Cw11 p0late vss 1f $ wire
Cw12 p1mid vss 1f $ wire
Cw13 p1late vss 1f $ wire
Cw14 intmid vss 1f $ wire
Cw15 intlate vss 1f $ wire
Cw16 azoffl vss 1f $ wire
Cw17 azlate vss 1f $ wire
Cw18 azemid vss 1f $ wire
Cw19 azelate vss 1f $ wire
Cw20 g01 vss 0.5f $ wire
Cw21 g03 vss 0.5f $ wire
Cw22 g11 vss 0.5f $ wire
Cw23 g12 vss 0.5f $ wire
Cw24 gt1 vss 0.5f $ wire
Cw25 gt2 vss 0.5f $ wire
Cw26 gh1 vss 0.5f $ wire
Cw27 gz1 vss 0.5f $ wire
Cw28 gz3 vss 0.5f $ wire
Cw29 ge1 vss 0.5f $ wire
Cw30 ge3 vss 0.5f $ wire

.ends clkgen
