* ------------------------------------------------------------------------------
* bitcell.spice  6T SRAM cell under logic rules
* ------------------------------------------------------------------------------
* Node q faces bl and holds the stored bit, qb faces blb.
* Junction areas: device width times a 0.29 um diffusion extension.

.subckt bitcell bl blb wl vdd vss

* access pair, 0.55/0.15: above minimum area to cut its threshold sigma
XMAL bl  wl q   vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
XMAR blb wl qb  vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68

* pull-down pair, 1.1/0.15: ratio 2 against the access device for read stability
XMNL q   qb vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.32 as=0.32 pd=2.78 ps=2.78
XMNR qb  q  vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.32 as=0.32 pd=2.78 ps=2.78

* pull-up pair, 0.42/0.3: long channel keeps it weak against the access device for write trip
XMPL q   qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPR qb  q  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends bitcell
