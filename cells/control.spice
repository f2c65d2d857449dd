* ------------------------------------------------------------------------------
* control.spice  self-timed access pulse generator
* ------------------------------------------------------------------------------
* Every pulse starts at the rising edge of clk and ends on taps of one delay chain.
* Priority when modes overlap: eval, then we, then re.

.subckt control clk re we eval pchb wlen wen sae rdwr vdd vss

* ========================================
* mode decode
* ========================================
* static decode, minimum gates
XMNEV      evalb       eval        vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPEV      evalb       eval        vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNWE      web         we          vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPWE      web         we          vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNIDLEA   idle        re          vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNIDLEB   idle        we          vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNIDLEC   idle        eval        vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPIDLEA   idle_s0     re          vdd         vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMPIDLEB   idle_s1     we          idle_s0     vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMPIDLEC   idle        eval        idle_s1     vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMNACT     active      idle        vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPACT     active      idle        vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNWRBA    writeb      we          writeb_s0   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNWRBB    writeb_s0   evalb       vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPWRBA    writeb      we          vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPWRBB    writeb      evalb       vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNWR      write       writeb      vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPWR      write       writeb      vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNRDBA    readb       re          readb_s0    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNRDBB    readb_s0    web         vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPRDBA    readb       re          vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPRDBB    readb       web         vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNSNSA    sense       readb       sense_s0    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNSNSB    sense_s0    evalb       vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPSNSA    sense       readb       vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPSNSB    sense       evalb       vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* rdwr is static, 0.42/0.84 then 1.2/2.4 for 16 wl_driver inputs
XMNRWA     rwb         re          vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNRWB     rwb         we          vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPRWA     rwb_s0      re          vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPRWB     rwb         we          rwb_s0      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNRWEA    rdwr_pre    rwb         vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNRWEB    rdwr_pre    eval        vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPRWEA    rdwr_pre_s0 rwb         vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPRWEB    rdwr_pre    eval        rdwr_pre_s0 vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNRWI     rdwr_preb   rdwr_pre    vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPRWI     rdwr_preb   rdwr_pre    vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNRDWR    rdwr        rdwr_preb   vss         vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
XMPRDWR    rdwr        rdwr_preb   vdd         vdd  sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38

* ========================================
* clock buffer and delay chain
* ========================================
* 0.84/1.68 buffer for the chain and four pulse gates
XMNCK1     clkb        clk         vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPCK1     clkb        clk         vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNCK2     clki        clkb        vss         vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPCK2     clki        clkb        vdd         vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* Long-channel inverters set the delays, so the taps track the drivers over corners.
* sense tap: L=0.9 pair, about 0.85 ns at tt
XMND1      d1          clki        vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPD1      d1          clki        vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND2      d2          d1          vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPD2      d2          d1          vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNSEN     sen         d2          vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPSEN     sen         d2          vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNSE      se          sen         vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPSE      se          sen         vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* pulse end tap: L=1.1 pair, about 1.2 ns more
XMND3      d3          d2          vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1.1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPD3      d3          d2          vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1.1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND4      d4          d3          vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1.1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPD4      d4          d3          vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1.1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNPN      pn          d4          vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPPN      pn          d4          vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* The precharge tap trails the pulse end by an L=0.7 pair (about 0.5 ns).
* This keeps precharge off until the wordline has fallen after a write.
XMND5      d5          d4          vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPD5      d5          d4          vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND6      d6          d5          vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPD6      d6          d5          vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNPCN     pcn         d6          vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPPCN     pcn         d6          vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ========================================
* pulse gates and drivers
* ========================================
* pchb: NAND3 1.5/1.0 into 4/8 for 80 fF
XMNPCGA    pchg        clki        pchg_s0     vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMNPCGB    pchg_s0     active      pchg_s1     vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMNPCGC    pchg_s1     pcn         vss         vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMPPCGA    pchg        clki        vdd         vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPPCGB    pchg        active      vdd         vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPPCGC    pchg        pcn         vdd         vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNPCHB    pchb        pchg        vss         vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPPCHB    pchb        pchg        vdd         vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wlen: write holds to the pulse end, read and eval stop at the sense tap
* final NAND2 1.5/1.5 into 3/6 for 16 wl_driver inputs and wire
XMNWLWA    wlwb        write       wlwb_s0     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNWLWB    wlwb_s0     pn          vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPWLWA    wlwb        write       vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPWLWB    wlwb        pn          vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNWLRA    wlrb        sense       wlrb_s0     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNWLRB    wlrb_s0     sen         vss         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPWLRA    wlrb        sense       vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPWLRB    wlrb        sen         vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNWLMA    wlmode      wlwb        wlmode_s0   vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMNWLMB    wlmode_s0   wlrb        vss         vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMPWLMA    wlmode      wlwb        vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMPWLMB    wlmode      wlrb        vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMNWLGA    wleng       clki        wleng_s0    vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMNWLGB    wleng_s0    wlmode      vss         vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMPWLGA    wleng       clki        vdd         vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMPWLGB    wleng       wlmode      vdd         vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMNWLEN    wlen        wleng       vss         vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPWLEN    wlen        wleng       vdd         vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wen: NAND3 1.0/0.84 into 2/4 for 40 fF
XMNWEGA    weng        clki        weng_s0     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNWEGB    weng_s0     write       weng_s1     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNWEGC    weng_s1     pn          vss         vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPWEGA    weng        clki        vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPWEGB    weng        write       vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPWEGC    weng        pn          vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNWEN     wen         weng        vss         vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPWEN     wen         weng        vdd         vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sae: NAND3 2.0/1.4 into 5/10 for 100 fF
XMNSAGA    saeg        se          saeg_s0     vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNSAGB    saeg_s0     sense       saeg_s1     vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNSAGC    saeg_s1     pn          vss         vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPSAGA    saeg        se          vdd         vdd  sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
XMPSAGB    saeg        sense       vdd         vdd  sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
XMPSAGC    saeg        pn          vdd         vdd  sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
XMNSAE     sae         saeg        vss         vss  sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPSAE     sae         saeg        vdd         vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends control
