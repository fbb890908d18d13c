* phase_buffer
.subckt phase_buffer a ab y vdd vss

* Tail, gate on vss
* The current follows the corner, which moves the edges' speed but never the point where the pair
* changes sides. 14 um against 12 um took the worst duty cycle over the 20 samples from 51.3 to 51.1 %
* and the spacing error with no mismatch from 1.17 to 0.88 ps on the drawn ring.
xmt tail vss vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58

* Input pair, standard Vt, bodies on the tail
* A PMOS pair keeps its headroom at the ring's common mode of 0.4 to 0.65 V, where an NMOS pair has none.
* It changes sides at the crossing of a and ab, where their difference moves at about 11.6 mV/ps, so the
* threshold enters at about 0.03 to 0.07 ps/mV. 14 um loads each ring node about as much as the 12 um lvt
* NMOS of the single-ended buffer did (400.3 against 401.1 MHz at the same vctrl).
xmp_a x a tail tail sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmp_b d ab tail tail sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58

* Mirror, output twice the diode
* x falls while the mirror still turns on, and every millivolt of the output device counts for as long as
* x is falling. The doubled output shortens that fall and halves its weight. At 0.3 um the mirror's gate
* charge delays it too much, and at 1 um it slows x.
xmn_d d d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_x x d vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* First inverter
* Its PMOS sets the rising edge of y from the falling x, at about 0.03 ps/mV, so it is wider than x's
* speed alone asks for.
xmi1_n z x vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmi1_p z x vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Second inverter
xmi2_n w z vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmi2_p w z vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Output inverter for 20 fF and a tap buffer input
xmo_n y w vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo_p y w vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends
