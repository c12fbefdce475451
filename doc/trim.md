# The five-bit capacitor trim: banks and switches

The plan is the architecture's ("Beyond the specification", Trim) and the design review's
findings DR28 to DR32: C (a to vmid) and Ct (t to vmid) switched by equal fractions, so that
f0 = 1/(2 pi sqrt(2 C R1 R2 Ct)) scales as 1/C and Q stays; five bits trim[4:0]; the reset
code 16 keeps the untrimmed centring. This page has the banks, the switches and their figures.
Every run before the last section ("Resized for the drawn tank", which names its own) is on the
schematic core (`make netlist`; `env CORNER=.. TEMP=.. VDD=.. [RC=..] TRIM=N tclsh
scripts/run.tcl BENCH`, one ngspice thread a run), run on 2026-12-25 on the yield revision's
core; a figure from a drawn cell's extraction says so. The trim search bench, its rows and the
sequencer's trim register are not part of this page.

## Banks (lapsyn_tank, xschem/lapsyn_tank.sch)

| part | devices (cap_mim_m3_1) | at tt | reason |
|---|---|---|---|
| dC | one 10.45 x 10.45 um unit | 225 fF | dC/C0 = 3.65 %: range and step below (first sized 10.3 um, 218 fF, 3.37 %: too narrow once drawn, see below) |
| bit K | 2^K units (m = 2^K), top plate on a (t), bottom plate on saK (stK) | 2^K dC | every bit the same unit, so the binary ratios hold over the MIM's edge term (dw) |
| C0 | four 27.58 x 27.58 um units, bottom plates on vmid | 6.15 pF | C0 + 16 dC + the leftover of bits 0 to 3 = 9.76 pF on the schematic, 2.1 % more (about 9.96 pF) as drawn: the untrimmed C, centred on the drawn tank (first sized 28.31 um, 6.48 pF, centred on the schematic) |

C and Ct are each C0 and their own five bits: 12 devices, C's and Ct's apart (their own
mismatch draws), with Rt in the leaf cell lapsyn_tank. A group of MF units takes the kit
symbol's MF, under which the kit's model divides the group's one draw by sqrt(MF), the spread
of MF units drawn apart (until the move into lapsyn_tank they were m copies of one unit's
draw; the nominal values are the same: ac at tt with the core's extraction and the tank as
schematic read f0 94.154 kHz and Q 5.6676 before and after the move; over its 30 mismatch
samples, sigma of f0 0.176 kHz before and 0.173 after, of Q 0.220 and 0.221, row q_filter_3s
6.3887 and 6.3900). The kit's sigma is 4.7e-3/sqrt(area), 0.045 % of a unit,
under 1 % of an LSB even on bit 4, so no bit needs a finer split. code = sum trimK 2^K; trimK high switches bit K's units of both banks in.

The leftover g of a unit switched out: its plate's switch (lapsyn_trim) and precharge switch
(lapsyn_pre), junction and overlap to vmid and vss: 1.6, 2.2, 3.2, 4.5 and 7.9 fF for bits 0
to 4 at tt (an AC run on the two devices alone), g = 0.7 % (bit 0) to 0.23 % (bit 4); 19 fF at
code 0. Ideal switches (1 mohm in, 1e13 ohm out, no junctions) in place of lapsyn_trim read
f0 94.759 kHz at tt at the reset code against 94.669: 0.1 %, the 11 fF. Once drawn, each unit's
met3 bottom plate adds about 3 fF to the substrate (12.4 aF/um2 and 41 aF/um, the kit's Magic
extraction figures, on about 10.6 um a side), 1.4 % of dC, and the wiring more: the range is
also given below with 2.6 % of each unit more on its plate and 0.1 pF more on t and on a (an
estimate added to the top in a copy, not a drawn layout).

Capacitance ratio (C0 + 31 dC)/(C0 + 31 g dC): 2.04 with the schematic's leftover, 1.98 with
g = 3 %, against the 1.95 of DR29. The f0 ratio f0(0)/f0(31) is smaller, since t and a carry
fixed capacitance (the core's, the buffer's, the switches' sources) that the code does not
scale: 1.95 to 1.99 on the schematic, 1.89 to 1.94 with the layout estimate (table below).

## Switches (xschem/lapsyn_trim.sch, xschem/lapsyn_pre.sch)

lapsyn_trim: per bit K one NMOS on C's plate (MAK) and the same device on Ct's plate (MTK),
drain on the plate, source and body on vmid (isolated p-well in a deep n-well, DR31), L = 0.15
um, gates from trimK through two inverters on vdd (L = 0.5 um, so that the ten inverters,
powered while the filter is down, leak picoamperes; pd at ff, 105 C, 1.98 V: 202.79 nA
against 202.69 before the trim). Each sized from Ron dC near 3.7 ns at ss, -40 C, 1.62 V:

| bit | units | W (um), nf | Ron ss -40 C 1.62 V | Ron dC | Ron tt |
|---|---|---|---|---|---|
| 0 | 1 | 1.26, 1 | 15.4 kohm | 3.4 ns | 3.1 kohm |
| 1 | 2 | 2, 1 | 7.6 kohm | 3.3 ns | 1.8 kohm |
| 2 | 4 | 3, 1 | 4.5 kohm | 4.0 ns | 1.1 kohm |
| 3 | 8 | 6, 2 | 2.2 kohm | 3.8 ns | 0.57 kohm |
| 4 | 16 | 11, 2 | 0.95 kohm | 3.3 ns | 0.29 kohm |

(Ron: each device alone at 1 mV across it, source and body at vdd/2, gate at vdd.) The
narrow devices have a higher Ron W than lapsyn_pre's 40 um switch (26.6 kohm um at W = 0.6
against 10 kohm um), so the widths are from that run, not scaled from the wide device
(doc/failures.md 54). lapsyn_pre ties each of the ten plates to vmid at each wake with W =
0.42 um (160 kohm at ss, -40 C, 1.62 V: 0.56 us on bit 4's 3.5 pF), so a unit switched out
starts each run uncharged and floats while the filter runs (DR30).

## Range and step (ac, schematic)

f0 in kHz at codes 0, 16 (reset) and 31, and at the code nearest 100 kHz; "layout estimate":
the same with the leftover and wiring above added.

| point | code 0 | code 16 | code 31 | f0(0)/f0(31) | nearest code: f0 | layout estimate: 0, 16, 31 |
|---|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 142.17 | 94.67 | 72.11 | 1.971 | 13: 101.03 (14: 98.83) | 136.82, 93.04, 71.59 |
| ss, -40 C, 1.62 V, high R C | 115.12 | 76.36 | 58.06 | 1.983 | 5: 99.38 | 111.24, 75.19, 57.68 |
| ss, 105 C, 1.62 V, high R C | 108.72 | 71.93 | 54.62 | 1.990 | 3: 99.24 | 105.03, 70.82, 54.27 |
| ff, -40 C, 1.98 V, low R C | 189.89 | 127.24 | 97.22 | 1.953 | 29: 100.37 | 181.93, 124.77, 96.42 |
| ff, 105 C, 1.98 V, low R C | 178.56 | 119.52 | 91.27 | 1.956 | 25: 100.80 | 171.06, 117.20, 90.52 |
| ff, 105 C, 1.62 V, high R C (crossing) | 106.71 | 70.66 | 53.68 | 1.988 | 2: 100.33 | 103.10, 69.57, 53.33 |
| ss, -40 C, 1.98 V, low R C (crossing) | 193.17 | 129.38 | 98.83 | 1.954 | 30: 100.41 | 185.07, 126.88, 98.02 |

Every point has a code within 1.03 % of 100 kHz. The ends: the crossing that needs the most
capacitance (ss, -40 C, 1.98 V, low R and C) reaches 98.83 kHz at code 31 (98.02 with the
layout estimate), the one that needs the least (ff, 105 C, 1.62 V, high R and C) 106.71 kHz
at code 0 (103.10): a code to spare at each end once drawn. Mismatch moves f0 little: ten
fixed-seed samples (MC=mismatch, seeds 1 to 10) read 98.81 to 99.21 kHz at the first end,
code 31, and 106.61 to 107.09 at the second, code 0.

Steps, all 32 codes at tt and at ss, -40 C, 1.62 V: f0 falls monotonically, 3.12 % from code
0 to 1 down to 1.61 % from 30 to 31 at tt (3.16 to 1.62 % at ss, -40 C); half the largest step,
1.6 %, is the worst error of the nearest code, 0.4 % inside the 2 %. The step across the MSB
(15 to 16) is 2.17 %, as its neighbours. Q moves with the code, 5.92 at code 0 to 5.24 at 31 at
tt, with the core's frequency terms.

## At the code nearest 100 kHz

| point, code | f0 | Q (ac) | QL (lind) | THD (thd) | ideal switches: Q, QL, THD |
|---|---|---|---|---|---|
| ss, -40 C, 1.62 V, 5 | 99.38 kHz | 5.582 | 13.87 | -43.93 dB | 5.605, 13.94, -43.85 dB |
| ff, -40 C, 1.98 V, 29 | 100.37 kHz | 5.403 | 12.69 | -46.75 dB | 5.411, 12.71, -46.73 dB |

The switches' share of 1/Q (against the ideal switches; lind's loss is the inductor's 1/QL at
100 kHz): 0.00072 (loss 0.00036) at ss, -40 C, code 5; 0.00027 (0.00014) at ff, -40 C, code
29; 0.00111 (0.00081) at ss, -40 C, the reset code; 0.00128 (0.00123) at ss, -40 C, code 31,
the most; 0.00043 (0.00024) at tt, the reset code: within the plan's 0.002. THD moves by 0.1
dB or less.

## The reset code against the filter before the trim

| figure | tt before | tt after | ss -40 C 1.62 V before | after |
|---|---|---|---|---|
| ac f0_khz | 94.650 | 94.669 | 76.644 | 76.360 |
| ac q | 5.4504 | 5.4386 | 5.3552 | 5.3213 |
| lind ql | 13.126 | 13.087 | 13.002 | 12.850 |
| lind loss | 0.07618 | 0.07641 | 0.07691 | 0.07782 |
| thd thd_db | -49.61 | -49.60 | -60.35 | -60.54 |
| wake t_settle_us | 40.810 | 40.812 | 40.817 | 40.819 |
| wake idd_ua | 127.93 | 127.93 | 84.44 | 84.44 |
| wake x_pre_mv | 0.054 | 0.054 | 0.030 | 0.030 |

At tt f0 is 0.02 % higher (C at the reset code 0.024 % under 9.988 pF, lind's leq_mh 282.085
against 282.152), and 1/Q is 0.0004 higher: the switches' share (ideal switches: 5.4513). At ss,
-40 C f0 is 0.37 % lower: the banks' small units carry more of the MIM's edge term dw (0.245
um at high C against 0.15 at typical), +0.41 % of C against the six large units (lind's
leq_mh 394.06 against 392.54); at ff with low C it goes the other way. 1/Q is 0.0012 higher
there, 0.0011 of it the switches'. Also unchanged or within the same small shifts (tt unless
named): pmx 65.05 against 65.04 deg (ss, 105 C: 65.93 against 65.93), pmv 76.1 against 74.6
deg (the switches' sources and bodies on vmid load it), noise 641.3 against 642.0 uV, ovl
amp_err_pct 8.0e-7 against 8.5e-7 %, wake_open at ss, -40 C 1.6 uV against 1.8 uV of ripple.
The wake at codes 0, 5, 29 and 31 (tt, ss -40 C, ff -40 C) settles in 40.8 us as at the
reset code. The model (make model): f0_err_pct 0.452 % at tt, 1.388 % at ss, -40 C, 1.62 V
(0.451 and 1.381 before); 2.0 % at ss, -40 C, code 5 (not a row).

## Open

Built outside this page since: the trim search bench and its rows, the sequencer's trim
register, the whole filter's drawing, and the drift of a part trimmed at 27 C and held (the
datasheet, Drift of a trimmed part). Open: the trim's rows are judged with each leaf extracted
alone, without the wiring between the leaves, which lowers f0 (signoff/pending, rows trim and
drawing).

## Resized for the drawn tank

The first sizes (C0 four 28.31 um units, dC 10.3 um) were centred on the schematic. On the
drawn tank's extraction (the layout page, lapsyn_tank) C and Ct read 2.1 % high and the trim's
range f0(0)/f0(31) fell to 1.916 at tt, under the 1.95 that the plan asks (DR29); f0 at the
reset code fell to 92.26 kHz at tt and 70.32 kHz at ss_hot, 0.45 % above the untrimmed row's
70 kHz. With C(code) = A + code e read off that extraction (A = 6.91 pF, e = 0.204 pF), a
range of 1.97 or more with C(16) 2.3 % lower needs e 1.5 % larger at least and A 0.3 pF
smaller: dC 10.45 um (e up 3 %), C0 27.58 um (6.15 pF). With every leaf drawn, each leaf
extracted alone (`signoff sim signoff/lapsyn.toml ac` and `trim`, --samples 0; not the whole
filter's extraction: the wiring between the leaves is not in these runs): f0 at the reset code
94.04 kHz at tt (Q 5.683), 71.69 kHz at ss_hot, 125.92 kHz at ff_cold; the trim at tt finds
code 13, 100.27 kHz (0.27 %), range 142.01/71.66 = 1.982, Q 5.765, QL 14.69, THD -45.9 dB.
The other corners' range is the trim bench's in the signoff run.
