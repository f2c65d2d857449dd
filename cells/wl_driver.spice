* ------------------------------------------------------------------------------
* wl_driver.spice  row accumulator and wordline driver
* ------------------------------------------------------------------------------
* The accumulator sets when its row is selected with acc_load and holds until acc_rstb.
* Its clock is gated by acc_load.
* During eval the wordline follows the accumulator instead of sel.

.subckt wl_driver sel clk acc_load acc_rstb eval rdwr wlen wl vdd vss

* ========================================
* accumulator
* ========================================
* D = Q or (sel and acc_load), minimum gates
XMNSETA    setb        sel         setb_s0     vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMNSETB    setb_s0     acc_load    vss         vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMPSETA    setb        sel         vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPSETB    setb        acc_load    vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNQ       qb          q           vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPQ       qb          q           vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNDA      d           qb          d_s0        vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMNDB      d_s0        setb        vss         vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMPDA      d           qb          vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPDB      d           setb        vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clock gate: the accumulator is clocked only in cycles with acc_load, so that
* reads, writes and evaluations do not toggle its clock buffers. acc_load
* changes on the falling edge of clk, so aclk cannot glitch while clk is high.
* Minimum NAND2 and inverter into the flip-flop's clock pin.
XMNCGA     aclkb       clk         aclkb_s0    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNCGB     aclkb_s0    acc_load    vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPCGA     aclkb       clk         vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPCGB     aclkb       acc_load    vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNCG      aclk        aclkb       vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPCG      aclk        aclkb       vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

XACC aclk d acc_rstb vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1

* ========================================
* row gate and wordline driver
* ========================================
* Kept last in the subcircuit, so every device draws its mismatch in the same order as before.
Xgate sel q eval rdwr wlen wl vdd vss wl_gate

.ends wl_driver
