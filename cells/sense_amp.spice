* ------------------------------------------------------------------------------
* sense_amp.spice  latch sense amplifier with bitline isolation
* ------------------------------------------------------------------------------
* Node sense_bl follows bl and sense_blb follows blb until sae rises.
* Junction areas: device width times a 0.29 um diffusion extension.

.subckt sense_amp bl blb sae q qb vdd vss

* sae complement, 1.68/0.84: isolation NMOS, head switch and output gates
XMPE sae_b sae vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMNE sae_b sae vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* isolation gates, 0.42/0.15 each: the NMOS passes the low PUF common mode
XMPIL bl  sae   sense_bl  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNIL bl  sae_b sense_bl  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPIR blb sae   sense_blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNIR blb sae_b sense_blb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* latch NMOS pair, 3.0/0.3: large area sets the offset
XMNL sense_bl  sense_blb tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNR sense_blb sense_bl  tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* latch PMOS pair, 1.5/0.3: long channel for matching at the low common mode
XMPL sense_bl  sense_blb head vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMPR sense_blb sense_bl  head vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.44 as=0.44 pd=3.58 ps=3.58

* tail switch, 2.0/0.15
XMNT tail sae vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* head switch, 2.0/0.15: keeps the latch PMOS from sourcing current into low bitlines before sae
XMPH head sae_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output gates, NOR2 with sae_b, 0.84 PMOS in series and 0.42 NMOS
* The outputs stay low until sae. Plain inverters would pass a falling
* bitline to the output latch ahead of the latch's decision.
XMPQS  q_s  sae_b     vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPQ   q    sense_blb q_s  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNQ   q    sense_blb vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNQS  q    sae_b     vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPQBS qb_s sae_b     vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPQB  qb   sense_bl  qb_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNQB  qb   sense_bl  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNQBS qb   sae_b     vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* inner node reset, 0.42/0.15: clears q_s and qb_s while sae is low
* Left floating, these nodes kept the last decision, and the charged side's
* output PMOS then loaded its latch node in the next evaluation. Placed last
* so that the mismatch draws of the devices above stay the same.
XMNQSR  q_s  sae_b     vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNQBSR qb_s sae_b     vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends sense_amp
