=================================
sutra-bitline: records outside CI
=================================

These runs are too long for CI or are made once. Each is a make target, and
every figure below names the run that made it. The column is the extracted
layout in every run unless a row says otherwise.

1 Time-step convergence
=======================

1.1 Step control
----------------

A PUF evaluation is decided within a few hundred picoseconds after the
wordlines rise, while the rest of a cycle is slow. The decks therefore let
the solver's step grow to 2 ns, and a breakpoint source (``Vstep``, which
drives no circuit) holds the step fine from 0.4 ns to 3.4 ns after the
rising clock edge of every evaluation and column_read access. The time points
of the array bench (section 13) show that ngspice restarts near a fifteenth
of the spacing after a breakpoint and doubles its step, so breakpoints every
50 ps give steps of 3.2, 6.4, 12.8 and 25.6 ps, not the 5, 10, 20 and 15 ps
that this record first assumed. Every deck now takes breakpoints every
35 ps, whose largest step is 17.9 ps.

The spacing was chosen on two dies of ``column_puf``, run by hand from a
sign-off run folder with every other line unchanged. The first table is
sample 9 at tt of the first cut's deck (schematic column, before the sense
amplifier's reset devices), whose fourth evaluation the first cut's 0.25 ns
step decided the other way.

.. list-table::
   :header-rows: 1

   * - step control
     - BL - BLB at sae, four evaluations (mV)
     - CPU time
   * - step at most 0.25 ns (first cut)
     - -969, +973, +1003, -99
     - 132 s
   * - step at most 20 ps everywhere
     - -957, +978, +964, +939
     - 620 s
   * - step at most 10 ps everywhere
     - -957, +977, +964, +938
     - 1,149 s
   * - breakpoints every 160 ps, 2 ns elsewhere
     - -949, +971, +938, +885
     - 106 s
   * - breakpoints every 80 ps, 2 ns elsewhere
     - -958, +981, +968, +935
     - 113 s
   * - breakpoints every 40 ps, 2 ns elsewhere
     - -957, +977, +964, +936
     - 149 s
   * - breakpoints every 20 ps, 1 ns elsewhere
     - -957, +977, +964, +935
     - 176 s

The CPU times of this table were taken with other runs sharing the machine
and compare only roughly. A spacing of 100 ps was taken first. In the first
convergence run of the drawn column (before the layout change of the note on
the latch coupling) it changed one decision of 153 when halved: sample 19 at
tt, third evaluation. Run by hand, that evaluation gave the table below.

.. list-table::
   :header-rows: 1

   * - breakpoint spacing, largest step elsewhere
     - BL - BLB at sae, second and third evaluation (mV)
   * - 100 ps, 2 ns
     - -55, -1077
   * - 50 ps, 1 ns
     - +304, +941
   * - 25 ps, 0.5 ns
     - +235, +940
   * - 12.5 ps, 0.25 ns
     - +252, +940

The spacing is therefore 50 ps, and the record below halves it to 25 ps.

1.2 Record with every limit halved
----------------------------------

The decks with every step limit halved (breakpoints every 25 ps, largest
step 1 ns) are written by ``benches/make_benches.py --step-scale 0.5``, as
``make convergence`` does. On 2026-12-24 that target was run (``make
convergence JOBS=3``) on the design of commit 08c8a10, whose column_puf and
array_puf decks carry the loads of the 15 columns left out of column_puf from
the drawn column and drive array_puf from the sequencer's RTL through
d_cosim: ``signoff sim signoff/bitline.toml column_puf array_puf --corner
tt,ss --out build/records/chosen``, the same benches of the halved decks into
``build/records/halved_runs``, then ``python3 -m bitline.convergence
build/records/halved_runs/spec build/records/chosen/spec``. A decision is
judged where \|BL - BLB\| at sae is 40 mV or more in both runs.

The sign-off's array_puf run has no mismatch, so its 16 columns are equal
and split by 7 mV at tt and by less than 0.5 mV at ss: none is judged. The
hand run of array_puf with mismatch that an earlier record made (section 7)
was not repeated on the sequencer-driven deck.

.. list-table::
   :header-rows: 1

   * - runs compared
     - decisions
     - judged
     - changed
     - largest shift of BL - BLB
   * - column_puf, 20 dies at tt
     - 80
     - 80
     - 0
     - 139.1 mV (sample 3, fourth evaluation, +239 against +100 mV)
   * - column_puf, 20 dies at ss
     - 80
     - 67
     - 0
     - 46.9 mV (sample 14, fourth evaluation, -678 against -631 mV)
   * - array_puf, no mismatch, tt and ss
     - 32
     - 0
     - 0 judged; 16 unjudged at ss
     - 0.4 mV

Every judged decision was unchanged, and so was every column_puf bit,
judged or not. At ss without mismatch the 16 equal columns of array_puf sit
at 0 mV at sae in both runs, and their bit was 1 with the halved step and 0
with the chosen step (response word 0xFFFF against 0x0000); at tt the word was
0xFFFF in both. A balanced column with no mismatch is undecided by design,
and its bit there follows the solver. Section 7 lists every decision.

Once array_puf held the macro's clock through the sequencer's shift cycles
(commit 27c106e, note on simulation time, section 6), its part of the record
was run again on 2026-12-24: ``signoff sim signoff/bitline.toml array_puf
--corner tt,ss --out build/trial/new``, the halved deck of ``make_benches.py
--step-scale 0.5`` through a copy of the configuration into
``build/trial/halved_runs``, and ``python3 -m bitline.convergence
build/trial/halved_runs/spec build/trial/new/spec``. None of the 32
decisions was judged and none changed; every column split by 6.9 against
6.6 mV at tt and by 0.34 against 0.31 mV at ss, the response was 0xFFFF in
all four runs, and every run had 0 PUF faults and 0 mode errors. column_puf's
decks did not change and were not run again.

column_puf was run again once its rows were driven by row gates with the
accumulators' levels from kit buffers, its column placed at the head of the
netlist and its sense windows set to 35 ps breakpoints (commit 46d2784 and
after). On 2026-12-25 the halved deck (17.5 ps breakpoints, largest step
1 ns) ran as ``signoff sim build/records/halved/halved.toml column_puf
--corner tt,ss`` and was compared with the column_puf runs of the clean-clone
CI run that the datasheet names (CHOSEN). At tt all 80 decisions were judged
and none changed, the largest shift being 37.4 mV (sample 19, second
evaluation, -818 against -780 mV). At ss 72 of 80 were judged and none
changed, the largest shift 21.1 mV (sample 17, fourth evaluation, +517
against +538 mV). Every bit was the same, judged or not. array_puf's part is
in section 13.

2 History of a balanced evaluation
==================================

One challenge was evaluated after reads of a row of 0s and after reads of a
row of 1s, with d held at 0 and at 1, in a one-column deck run directly in
ngspice at tt and ss without mismatch (schematic column, step at most 20 ps
through every access). In the first cut the response followed the last
read at tt (\|BL - BLB\| of 246 mV at sae, with the sign of the last read).
The cause was the floating inner nodes of the sense amplifier's output
gates. With the two reset devices that now clear them while sae is low, the
same runs gave +0.7 mV after either history at tt and +0.02 mV at ss, with
the same response after both. The note on the PUF history gives the runs.

The same deck was run again on 2026-12-23 with the present extracted column
(the drawn column with the symmetric bitcell and the narrowed sae lanes,
taken from a column_read run folder) and the present control and
wl_driver, with d held at 0 and at 1, two evaluations after reads of 0s and
two after reads of 1s each:

.. list-table::
   :header-rows: 1

   * - corner, d
     - BL - BLB at sae after reads of 0s
     - after reads of 1s
     - responses
   * - tt, d = 0
     - +7.16, +7.15 mV
     - +7.22, +7.21 mV
     - 1, 1, 1, 1
   * - tt, d = 1
     - +7.25, +7.24 mV
     - +7.31, +7.30 mV
     - 1, 1, 1, 1
   * - ss, d = 0
     - +0.301, +0.301 mV
     - +0.301, +0.301 mV
     - 1, 1, 1, 1
   * - ss, d = 1
     - +0.302, +0.302 mV
     - +0.302, +0.302 mV
     - 1, 1, 1, 1

The history moves the split by less than 0.1 mV. The deck's probes of the
sense amplifier's inner nodes did not run on the extracted column, whose
nodes carry other names, so only BL - BLB and the responses were read.

3 Read margin at the low supply
===============================

``signoff sim signoff/bitline.toml column_read --corner tt,ss,ff,sf,fs --at
vdd=1.62 --at temp=0,85 --out build/records/read_margin`` read a 1 and a 0
from the far row of the extracted column (run of 2026-12-23, the drawn
column with the symmetric bitcell and the narrowed sae lanes). The table
gives the access time and BL - BLB at sae.

.. list-table::
   :header-rows: 1

   * - corner
     - access time, 0 C / 85 C
     - BL - BLB at sae reading 1, 0 C / 85 C
     - reading 0, 0 C / 85 C
   * - tt
     - 1.71 / 1.68 ns
     - +1364 / +1353 mV
     - -1324 / -1308 mV
   * - ss
     - 2.06 / 2.07 ns
     - +1340 / +1316 mV
     - -1342 / -1319 mV
   * - ff
     - 1.45 / 1.43 ns
     - +1308 / +1341 mV
     - -1310 / -1300 mV
   * - sf
     - 1.85 / 1.75 ns
     - +1352 / +1347 mV
     - -1320 / -1305 mV
   * - fs
     - 1.61 / 1.63 ns
     - +1371 / +1303 mV
     - -1329 / -1305 mV

Every read returned the right value. The bitline splits by more than 1.3 V
before sae at every corner, far above the 150 mV that the sense amplifier
needs: the cell pulls its bitline down by about 1 V within 0.2 ns of the
wordline, and the sense tap is set by the slow corner and by the PUF
contention (note on read power, attempt 1).

4 PUF responses over supply and temperature
===========================================

The commands of ``make puf_conditions`` ran column_puf's 20 dies at tt at
1.8 V and 27 C (``build/records/puf_nominal``) and at 1.62 V and 1.98 V, 0 C
and 85 C (``build/records/puf_corners``) on 2026-12-24 on commit 6bd9007
(extracted column, three runs at once), and ``python3 -m bitline.bitflips``
compared each response with the same die at 1.8 V and 27 C. The dies are the
same because the deck is the same and only the supply and temperature change
(tool note 1.13). A response counts as an error where it differs, judged
only where |BL - BLB| at sae is 40 mV or more at both conditions; four
evaluations a die.

==========================  ======  ======  ===============  ===========  ============
condition                   judged  errors  bit error rate   unresolved   share of 1s
==========================  ======  ======  ===============  ===========  ============
1.8 V, 27 C (reference)                                      0.000        0.512
1.62 V, 0 C                 75      1       0.013            0.062        0.475
1.98 V, 0 C                 80      2       0.025            0.000        0.487
1.62 V, 85 C                80      4       0.050            0.000        0.463
1.98 V, 85 C                80      1       0.013            0.000        0.500
==========================  ======  ======  ===============  ===========  ============

The worst transistor bit error rate is 0.050 (4 of 80) at 1.62 V and 85 C.
Low supply and cold leave the most evaluations unresolved (5 of 80 under
40 mV). The reference run gives the same responses as the tt column_puf runs
of the sign-off, whose deck and dies are the same. An earlier record of
2026-12-23, before the loads standing for the other columns were corrected
(note on the side loads), gave 0.014 to 0.037 with up to 11 of 80
unresolved.

5 Crossings of the whole macro
==============================

The commands of ``make crossings`` ran array and array_puf at ss with
1.98 V and 0 C and at ff with 1.62 V and 85 C on 2026-12-23 (present design,
extracted column, ``build/records/crossing_ss`` and ``crossing_ff``).

.. list-table::
   :header-rows: 1

   * - crossing
     - checkerboard bit errors
     - read power
     - PUF faults
     - mode errors
     - response (no mismatch)
     - CPU time, array / array_puf
   * - ss, 1.98 V, 0 C
     - 0
     - 0.477 mW
     - 0
     - 0
     - 0xFFFF
     - 1,273 s / 638 s
   * - ff, 1.62 V, 85 C
     - 0
     - 0.335 mW
     - 0
     - 0
     - 0xFFFF
     - 1,122 s / 709 s

The specification sets read power at tt only (0.3965 mW there); at the
high supply the same reads draw 0.477 mW. The CPU times were taken with
eight to twelve runs sharing the 8-core machine and are not budget figures.

6 Run time
==========

The cost of each bench against the first cut, measured side by side, and
the attempts to lower it are in the note on simulation time.

7 Every decision of the convergence record
==========================================

The printed output of ``python3 -m bitline.convergence`` for the runs of
section 1.2, halved runs first. Each entry is BL - BLB at sae in mV and the
response bit, halved step / chosen step; array_puf lists its 16 columns.

Sign-off decks of 2026-12-24 (column_puf with 20 dies a corner, array_puf without mismatch):

::

    run                          decisions judged changed shift mV  dv_mv and bit, first / second
    array_puf/ss                        16      0       0      0.0  0:1/0:0  0:1/0:0  0:1/0:0  0:1/0:0  0:1/0:0  0:1/0:0  0:1/0:0  0:1/0:0  0:1/0:0  0:1/0:0  0:1/0:0  0:1/0:0  0:1/0:0  0:1/0:0  0:1/0:0  0:1/0:0
    array_puf/tt                        16      0       0      0.4  7:1/7:1  7:1/7:1  7:1/7:1  7:1/7:1  7:1/7:1  7:1/7:1  7:1/7:1  7:1/7:1  7:1/7:1  7:1/7:1  7:1/7:1  7:1/7:1  7:1/7:1  7:1/7:1  7:1/7:1  7:1/7:1
    column_puf/ss_sample_1               4      4       0      9.7  -787:0/-787:0  -372:0/-377:0  -108:0/-107:0  -203:0/-213:0
    column_puf/ss_sample_10              4      4       0      7.9  -164:0/-156:0  -781:0/-781:0  794:1/794:1  54:1/58:1
    column_puf/ss_sample_11              4      3       0      2.9  64:1/63:1  -31:0/-32:0  -53:0/-54:0  147:1/150:1
    column_puf/ss_sample_12              4      3       0      5.1  -784:0/-784:0  1:1/-2:1  -771:0/-771:0  -128:0/-123:0
    column_puf/ss_sample_13              4      3       0      8.0  250:1/244:1  56:0/61:0  8:0/16:0  784:1/785:1
    column_puf/ss_sample_14              4      4       0     46.9  -762:0/-762:0  107:1/105:1  -101:0/-93:0  -678:0/-631:0
    column_puf/ss_sample_15              4      3       0     19.3  -11:1/-11:1  -40:1/-41:1  313:1/333:1  -764:0/-764:0
    column_puf/ss_sample_16              4      4       0      7.2  -784:0/-784:0  -161:0/-169:0  300:1/303:1  307:1/312:1
    column_puf/ss_sample_17              4      2       0      0.7  -80:0/-80:0  -2:0/-2:0  -785:0/-785:0  -22:0/-23:0
    column_puf/ss_sample_18              4      3       0      3.5  -777:0/-777:0  -89:0/-91:0  62:1/65:1  22:0/18:0
    column_puf/ss_sample_19              4      3       0     19.8  -117:0/-117:0  56:1/59:1  12:1/15:1  -671:0/-691:0
    column_puf/ss_sample_2               4      4       0      3.1  -733:0/-735:0  804:1/804:1  821:1/821:1  106:0/103:0
    column_puf/ss_sample_20              4      3       0      2.6  -790:0/-789:0  762:1/764:1  -7:1/-4:1  767:1/767:1
    column_puf/ss_sample_3               4      3       0      5.9  -774:0/-774:0  -794:0/-795:0  -207:0/-210:0  29:0/23:0
    column_puf/ss_sample_4               4      4       0      3.3  63:1/60:1  -204:0/-205:0  -53:1/-51:1  768:1/768:1
    column_puf/ss_sample_5               4      4       0      6.7  82:1/88:1  -766:0/-765:0  67:1/66:1  -159:0/-161:0
    column_puf/ss_sample_6               4      3       0      5.9  -58:0/-62:0  -2:0/-3:0  215:1/221:1  722:1/722:1
    column_puf/ss_sample_7               4      3       0      8.0  784:1/786:1  -607:0/-599:0  -6:1/-8:1  788:1/782:1
    column_puf/ss_sample_8               4      3       0     17.8  -6:1/-7:1  -319:0/-337:0  90:1/87:1  -734:0/-734:0
    column_puf/ss_sample_9               4      4       0     18.0  739:1/730:1  -42:0/-47:0  309:1/298:1  192:1/210:1
    column_puf/tt_sample_1               4      4       0     10.9  -962:0/-963:0  -946:0/-947:0  -878:0/-867:0  -954:0/-951:0
    column_puf/tt_sample_10              4      4       0     10.3  -871:0/-860:0  -966:0/-966:0  962:1/961:1  910:1/912:1
    column_puf/tt_sample_11              4      4       0     41.9  861:1/855:1  -621:0/-579:0  -861:0/-855:0  906:1/904:1
    column_puf/tt_sample_12              4      4       0      1.0  -953:0/-953:0  914:1/914:1  -949:0/-948:0  -865:0/-866:0
    column_puf/tt_sample_13              4      4       0     46.9  949:1/948:1  108:1/61:1  -897:0/-900:0  954:1/954:1
    column_puf/tt_sample_14              4      4       0      1.4  -936:0/-936:0  916:1/916:1  -908:0/-910:0  -924:0/-923:0
    column_puf/tt_sample_15              4      4       0     41.0  843:1/837:1  662:1/621:1  951:1/951:1  -940:0/-939:0
    column_puf/tt_sample_16              4      4       0      0.6  -962:0/-962:0  -959:0/-960:0  931:1/931:1  948:1/948:1
    column_puf/tt_sample_17              4      4       0     72.5  -925:0/-926:0  -731:0/-658:0  -956:0/-956:0  -910:0/-908:0
    column_puf/tt_sample_18              4      4       0     14.8  -952:0/-952:0  -954:0/-954:0  258:1/244:1  945:1/947:1
    column_puf/tt_sample_19              4      4       0     90.0  -931:0/-933:0  939:1/940:1  556:1/646:1  -952:0/-952:0
    column_puf/tt_sample_2               4      4       0     43.0  -962:0/-961:0  968:1/968:1  997:1/997:1  818:1/861:1
    column_puf/tt_sample_20              4      4       0      3.0  -980:0/-980:0  948:1/948:1  931:1/934:1  947:1/947:1
    column_puf/tt_sample_3               4      4       0    139.1  -952:0/-952:0  -975:0/-975:0  -957:0/-957:0  239:1/100:1
    column_puf/tt_sample_4               4      4       0      6.0  923:1/923:1  -923:0/-921:0  811:1/805:1  934:1/934:1
    column_puf/tt_sample_5               4      4       0      5.2  911:1/906:1  -925:0/-924:0  906:1/904:1  -906:0/-905:0
    column_puf/tt_sample_6               4      4       0     15.2  -913:0/-915:0  -704:0/-689:0  925:1/924:1  939:1/938:1
    column_puf/tt_sample_7               4      4       0     40.5  969:1/969:1  -929:0/-928:0  779:1/820:1  979:1/979:1
    column_puf/tt_sample_8               4      4       0      2.1  942:1/944:1  -942:0/-942:0  939:1/939:1  -955:0/-955:0
    column_puf/tt_sample_9               4      4       0     57.0  973:1/972:1  88:1/145:1  953:1/953:1  918:1/917:1
    changed decisions with |BL-BLB| of 40 mV or more: 0

array_puf, sample 1 with mismatch, run by hand on the deck before the sequencer (an earlier record):

::

    run                          decisions judged changed shift mV  dv_mv and bit, first / second
    array_puf/ss                        16     14       0     37.2  -129:0/-134:0  35:1/34:1  707:1/710:1  -73:0/-75:0  -762:0/-763:0  431:1/458:1  -792:0/-793:0  758:1/759:1  -189:0/-198:0  709:1/709:1  450:1/413:1  -740:0/-740:0  -52:0/-54:0  775:1/776:1  -767:0/-768:0  23:1/24:1
    array_puf/tt                        16     15       0     45.7  -902:0/-902:0  427:1/428:1  927:1/928:1  -923:0/-924:0  -952:0/-953:0  943:1/944:1  -959:0/-960:0  938:1/938:1  -936:0/-937:0  923:1/925:1  910:1/912:1  -918:0/-918:0  -920:0/-921:0  941:1/942:1  -953:0/-953:0  -81:0/-36:0
    changed decisions with |BL-BLB| of 40 mV or more: 0


Step halving of the sequencer-driven array_puf deck
---------------------------------------------------

After array_puf moved to the sequencer's RTL through d_cosim, the deck was run
at tt in a scratch folder with every step limit halved, beside the deck with
the chosen steps (``signoff sim`` of array_puf, extracted column, nominal, no
mismatch). Both gave no PUF fault and the response word 0xFFFF, with BL - BLB
at sae of 7.07 mV (chosen steps) and 6.71 mV (halved). This is a check of the
nominal run only; the halved runs on mismatch samples above were made on the
deck before the sequencer.


9 Access time over temperature
==============================

The commands of ``make access_temperature`` ran column_read at ss and 1.62 V
at seven temperatures on 2026-12-24 on commit 6bd9007, with the extracted
column (``build/records/access_temperature``) and with the schematic column
(``build/records/access_temperature_schematic``). The figure is the far row's
read, wordline 50% to q 50%, the worse of a 1 and a 0.

===========  =========  =========
temperature  extracted  schematic
===========  =========  =========
0 C          2.267 ns   2.051 ns
15 C         2.264 ns   2.050 ns
30 C         2.258 ns   2.047 ns
45 C         2.251 ns   2.044 ns
60 C         2.249 ns   2.044 ns
75 C         2.249 ns   2.046 ns
85 C         2.249 ns   2.048 ns
===========  =========  =========

The access time moves by less than 20 ps over the range. sae is timed by
the control block's delay chain, and the bitline split at sae (1.2 to 1.4 V)
is far above what the latch needs, so the cells' read current, which falls
with temperature, hardly shows. The 0 C and 85 C figures equal
those of the sign-off's column_read runs to the last digit.

11 Control and row timing
=========================

``signoff sim signoff/bitline.toml row_path --corner tt,ss,ff,sf,fs --out
build/records/row_path`` ran the row path bench (decoder, control and three
wl_drivers on their schematics, with the lumped loads written in the deck
before the column was drawn) on 2026-12-24 on commit 6bd9007. Every run gave
no row or control error.

======  ==========  ==========  ==============  ==============
corner  clk to wl   wl to sae   end of pulse    write overlap
                    (read)      after clk       of wl and wen
======  ==========  ==========  ==============  ==============
tt      0.419 ns    1.010 ns    3.255 ns        2.387 ns
ss      0.654 ns    1.594 ns    4.887 ns        3.615 ns
ff      0.318 ns    0.760 ns    2.492 ns        1.822 ns
sf      0.500 ns    1.376 ns    4.468 ns        3.312 ns
fs      0.531 ns    1.257 ns    3.892 ns        2.878 ns
======  ==========  ==========  ==============  ==============

The deck's sae load is the estimate made before the drawn column's wiring
was known, so its wordline to sae is shorter than that of the whole-macro
bench (1.153 ns at tt in the CI run), which the datasheet quotes.

10 Setup and hold at the pins
=============================

``signoff sim signoff/bitline.toml pin_timing --corner tt,ss,ff,sf,fs -j 5
--out build/records/pin_timing`` ran the pin timing bench on 2026-12-24 on
the design of commit 6bd9007 with the bench as committed (extracted columns,
control, row decoder and wl_drivers on their schematics, no mismatch). Each
run made 109 transients of one cycle and took 6 to 7 minutes of wall time
with seven runs sharing the machine. Every search bracketed its boundary
(``unbracketed_searches = 0`` at every corner). The figures, in ns, are the
last passing point of each search.

==================  ======  ======  ======  ======  ======
figure              tt      ss      ff      sf      fs
==================  ======  ======  ======  ======  ======
setup_a0_ns         0.059   0.021   0.058   0.073   0.021
hold_a0_ns          1.071   1.728   0.801   1.447   1.342
setup_a3_ns         0.020   -0.039  0.014   0.015   -0.017
hold_a3_ns          1.084   1.763   0.820   1.467   1.375
setup_re_ns         -0.897  -1.452  -0.664  -1.222  -1.155
hold_re_ns          1.503   2.377   1.139   1.964   1.893
setup_we_ns         -2.122  -3.282  -1.608  -3.009  -2.561
hold_we_ns          0.407   0.606   0.323   0.447   0.577
setup_d_ns          -2.143  -3.242  -1.619  -2.966  -2.673
hold_d_ns           2.577   3.951   1.941   3.521   3.131
setup_acc_load_ns   0.073   0.088   0.033   0.090   0.073
hold_acc_load_ns    0.132   0.242   0.092   0.122   0.221
==================  ======  ======  ======  ======  ======

An earlier version of the deck, which differed only in how a search that
fails at both ends is stopped, was run at tt with the breakpoint tick at
50 ps instead of 100 ps and the transient's steps halved. Ten figures moved
by less than 5 ps, and hold_a3 (1.084 to 1.106 ns) and setup_we (-2.122 to
-2.143 ns) by one bisection step.

8 Schematic column
==================

The commands of ``make schematic`` ran array, array_puf and column_puf at
every corner, and column_read at ss at 0 and 85 C, with the schematic column
in place of the extracted one (``signoff sim --schematic``) on 2026-12-24 on
commit 6bd9007, four runs at once (``build/records/schematic`` and
``schematic_read``). The datasheet gives the figures beside the sign-off's.
The following table gives the whole-macro runs.

======  ============  ===========  ==================  ==========  ============
corner  bit errors    read power   wordline to sae     PUF faults  response
                                   (read, row 15)                  (no mismatch)
======  ============  ===========  ==================  ==========  ============
tt      0             0.2263 mW    1.020 ns            0           0xFFFF
ss      0             0.1719 mW    1.523 ns            0           0xFFFF
ff      0             0.3283 mW    0.791 ns            0           0xFFFF
sf      32 (0 at      0.1757 mW    1.448 ns            0           0x0000
        20 ps)
fs      0             0.1796 mW    1.254 ns            0           0xFFFF
======  ============  ===========  ==================  ==========  ============

The 32 bit errors at sf are two writes that fell back at the end of the pulse
at the deck's coarse step. The same deck with every step at 20 ps, run by
hand with the sign-off's ngspice settings, gave no bit error (note on array
writes at the coarse step). column_puf gave 1.000 of its evaluations at
40 mV or more at every corner, sense enable within 1.955 ns of the wordline
(ss, die 7), and access times of 2.051 ns (0 C) and 2.048 ns (85 C).

12 Pulse edges
==============

``make pulse_edges`` runs the pulse_edges bench (whole macro, a write of row
15, a read of row 0, a write of row 0 and a read of row 15, every step at
5 ps) at the five corners. It was first run on 2026-12-25 on the design of
commit 46d2784, whose control block is that of every sign-off run since the
first cut, and run again on 2026-12-25 on commit 034be05, whose drawn column
has the vdd shield lanes and sae on metal3 (note on the sense shield), as
``make pulse_edges JOBS=3`` (extracted column, control, row_decoder and
wl_driver on their schematics, no mismatch). The second run moved only the
read's sae rise, 29 to 41 ps earlier than on the column without the shield
(1.508, 2.319, 1.158, 1.982 and 1.848 ns at tt, ss, ff, sf and fs); every
other edge came out within 1 ps of the first run. The table gives the
second run. The table gives
each edge in ns after the clk pin's 50% rise, which itself comes 0.156 ns
(ff) to 0.245 ns (ss) after the nominal edge. These are the figures of
``PULSE_EDGES_NS`` in ``benches/make_benches.py``, from which the step
windows of array and array_puf are placed.

======  =========  =========  =========  =========  =========  =========  =========  =========
corner  write:     wordline   precharge  precharge  read:      wordline   precharge  precharge
        wen fall   fall       release    restart    sae rise   fall       release    restart
======  =========  =========  =========  =========  =========  =========  =========  =========
tt      2.803      2.996      0.296      3.215      1.476      1.615      0.296      3.213
ss      4.228      4.512      0.435      4.796      2.278      2.485      0.434      4.792
ff      2.147      2.294      0.234      2.471      1.129      1.230      0.234      2.469
sf      3.815      4.064      0.356      4.429      1.943      2.115      0.355      4.426
fs      3.385      3.607      0.363      3.827      1.815      1.979      0.363      3.824
======  =========  =========  =========  =========  =========  =========  =========  =========

wen falls 0.19 to 0.28 ns before the wordline in every write, so the
write drivers let go of the bitlines while the cell's access devices are
still on, and precharge restarts 0.18 to 0.31 ns after the wordline has
fallen.

13 Convergence of the whole macro
=================================

``make array_convergence`` writes array and array_puf with every step limit
halved (breakpoints every 17.5 ps over each write and read edge, every 125 ps
through the delay chain before it, largest step elsewhere 1 ns) and with
reltol tightened from 1e-3 to 1e-4, runs them at the five corners, and
compares them with the decks' own runs: every word read, every PUF decision
judged at 40 mV or more and every error count must stay the same
(``bitline/convergence.py``), and the largest step taken within 50 ps of each
edge, read from each run's own time points, must come out at most 0.6 of the
chosen run's (``bitline/steps.py --halved``).

The halved runs were made on 2026-12-25 (extracted column, no mismatch) as
``signoff sim build/records/array_halved/halved.toml array array_puf
--corner tt,ss,ff,sf,fs -j 5``, on decks equal to the present ones but for
array_puf's windows at ff (below).

The halved runs and the chosen ones gave the same word for every one of the
33 words and counts of each array run and the 16 of each array_puf run, and
no judged decision changed. The table gives, for each run, the decisions
judged (40 mV or more at sae in both runs), the largest step within 50 ps of
any edge in the halved and the chosen run, the largest ratio of the two over
the run's edges, the largest shift of an edge between the runs and the time
points of both.

=================  =======  ========  ========  ======  ========  ========  ========
run                judged   halved    chosen    ratio   edge      points    points
                            step ps   step ps           shift ps  halved    chosen
=================  =======  ========  ========  ======  ========  ========  ========
array, tt          none     9.28      17.93     0.518   40        28,325    13,285
array, ss          none     9.21      17.92     0.514   50        32,594    15,062
array, ff          none     9.33      17.92     0.521   40        25,644    11,876
array, sf          none     9.31      17.92     0.521   32        31,022    14,598
array, fs          none     9.21      18.42     0.514   53        29,550    13,944
array_puf, tt      0 of 16  9.32      17.96     0.550   30        19,799    9,848
array_puf, ss      0 of 16  9.19      17.96     0.524   40        21,578    10,929
array_puf, ff      16       9.33      18.09     0.596   49        18,320    9,278
array_puf, sf      0 of 16  8.96      17.92     0.521   40        20,883    10,572
array_puf, fs      0 of 16  9.28      18.45     0.521   50        20,224    10,291
=================  =======  ========  ========  ======  ========  ========  ========

array_puf has no mismatch, so its 16 columns are equal. At tt, ss, sf and fs
they split by 7, 0, 4 and 1 mV at sae and are not judged; every bit was 1 in
both runs. At ff they split by 319 mV halved against 337 mV chosen, all 1, so
the drawn column's own systematic split decides them there. The chosen runs
of array and of array_puf at tt, ss, sf and fs are those of a clean-clone CI
run of commit 009cadd on 2026-12-25, whose decks equal the present ones but
for array_puf's windows at ff; that run was stopped once array_puf at ff had
failed its step check, where an evaluation's precharge release lay 10 ps
before the sense window and its step reached 53 ps. array_puf at ff was then
run on the present deck, chosen and halved (``build/records/array_chosen_ff``,
``build/records/array_halved_ff_runs``). The clean-clone CI run of 2ce9f52
printed the same figures as these chosen runs to the last digit, array_puf
at ff included. The halved runs were not repeated on the shielded column,
whose windows moved with its earlier sae (section 12); the CI run that the
datasheet now names is of that column.

The read wordline fall, the latest edge of the delay chain's sense tap, moved
by up to 50 ps between the two runs, because the chain runs at steps of up to
100 ps before the edge's own window: the edges are held at 18 ps, their
timing to a few tens of picoseconds. The access at q and clk to q that the
array prints fall in that stretch too and moved by up to 37 ps (clk to q at
tt, 2.198 against 2.234 ns). Read power moved by 0.0020 mW at tt (0.3935
against 0.3955 mW), 0.5%, and by 0.010 mW at ff, where the row does not
judge it. No bit and no count moved.

The schematic column at sf (``make schematic``, whose array decks open each
step window 0.25 ns before its edge, since the schematic column's lighter
wiring brings sae up to 0.12 ns earlier) gave no bit error, every one of its
256 edges taken with steps of 18.4 ps or less, read power 0.1712 mW and
wordline to sae of 1.447 ns, on 2026-12-25 as ``signoff sim
build/records/schematic_decks/early.toml array --corner sf --schematic``. The
deck's own windows of the extracted column had missed 58 of those edges in a
first run of the same day (no bit error there either).
