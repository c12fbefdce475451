# Crossings of the specification's ranges

The locked corners pair slow transistors with high resistors and capacitors and fast with low.
The specification's ranges allow the other pairings too. Each block's shortest bench was run
once at these crossings, outside CI, through scripts/run.tcl (CORNER, TEMP, VDD and RC; one
folder and one thread a run), on the schematic of this commit's blocks (blocks 1 and 4 are
unchanged since their runs). Nothing missed a limit of the specification at any point; the
thinnest places are named under the tables.

Points: the five locked corners; ff at 1.62 V and 105 C (fast and hot at low supply); the
passives against the transistors (ss with low R and C at both ends of temperature, ff with high
R and C at both ends); typical R and C with ss and ff at both ends of temperature (the in-tune
points, where THD is weakest: f0 stays near 100 kHz, so the pairs see the whole swing).

## The core and the filter (blocks 2 and 3 with the whole filter)

ac (f0, Q), lind (QL), pmx (the X loop's margin), thd (200 mVpp at 100 kHz, from in), and the
block bench ddcc (MAB's drain-source voltage with an ideal 1 uA reference, the DC current
ratios, the Z- path's pole, the X output's own resistance).

| point (process, vdd, temp, R and C) | f0 kHz | Q | QL | X-loop PM deg | THD dB | fund mVpp | MAB VDS mV (ddcc) | alpha1 | alpha2 | fp MHz | ro_x Mohm |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C, typical | 94.6 | 6.05 | 17.6 | 61.4 | -46.9 | 110 | 501 | 0.5007 | 1.0015 | 36.3 | 66 |
| ss, 1.62 V, -40 C, high | 76.4 | 5.96 | 17.9 | 63.5 | -57.5 | 39 | 37 | 0.5006 | 1.0006 | 33.4 | 104 |
| ss, 1.62 V, 105 C, high | 72.0 | 5.91 | 16.8 | 62.5 | -64.4 | 32 | 498 | 0.5008 | 1.0013 | 31.8 | 69 |
| ff, 1.98 V, -40 C, low | 127.0 | 6.22 | 16.2 | 58.2 | -47.7 | 43 | 522 | 0.5009 | 1.0024 | 41.4 | 53 |
| ff, 1.98 V, 105 C, low | 119.3 | 6.13 | 16.1 | 60.5 | -49.7 | 56 | 1036 | 0.5009 | 1.0026 | 36.8 | 56 |
| ff, 1.62 V, 105 C, low | 118.9 | 6.20 | 16.6 | 61.7 | -48.6 | 57 | 694 | 0.5011 | 1.0022 | 35.7 | 47 |
| ss, 1.62 V, -40 C, low | 128.2 | 5.99 | 15.0 | 59.3 | -45.8 | 42 | 75 | 0.5005 | 1.0008 | 39.6 | 85 |
| ss, 1.62 V, 105 C, low | 121.0 | 6.00 | 15.7 | 59.3 | -49.9 | 53 | 563 | 0.5007 | 1.0013 | 36.3 | 61 |
| ff, 1.98 V, -40 C, high | 75.6 | 6.15 | 19.3 | 62.3 | -60.3 | 37 | 463 | 0.5009 | 1.0025 | 35.7 | 63 |
| ff, 1.98 V, 105 C, high | 71.0 | 6.04 | 17.5 | 63.9 | -65.8 | 30 | 969 | 0.5010 | 1.0027 | 32.1 | 63 |
| ss, 1.62 V, -40 C, typical | 97.2 | 5.99 | 17.3 | 61.5 | -42.2 | 125 | 52 | 0.5006 | 1.0007 | 36.4 | 94 |
| ss, 1.62 V, 105 C, typical | 91.7 | 5.95 | 17.0 | 60.9 | -51.0 | 91 | 530 | 0.5008 | 1.0013 | 33.9 | 65 |
| ff, 1.98 V, -40 C, typical | 96.3 | 6.18 | 18.5 | 60.4 | -44.8 | 123 | 491 | 0.5009 | 1.0024 | 38.3 | 58 |
| ff, 1.98 V, 105 C, typical | 90.4 | 6.08 | 17.6 | 62.3 | -52.5 | 83 | 1001 | 0.5010 | 1.0026 | 34.3 | 60 |

- THD is weakest in tune at ss, -40 C, 1.62 V (-42.2 dB, 2.2 dB of margin); the row
  thd_in_tune holds that point in every signoff run.
- f0 comes nearest its limits where the passives cross the transistors: 128.2 kHz at ss,
  -40 C, 1.62 V with low R and C; 71.0 kHz at ff, 105 C, 1.98 V with high R and C. The review
  of the revision saw 129.3 kHz at ss, -40 C, 1.98 V with low R and C and 70.04 kHz at ff,
  105 C, 1.62 V with high R and C, on its prototype (Z- mirrors W 32, L 2).
- MAB's drain-source voltage in the block bench (ideal 1 uA reference) is 37 mV at ss, -40 C
  with high R and C: the filter's own reference gives 0.70 uA there, and the filter's MAB keeps
  0.109 V (doc/ddcc-headroom.md). A reference that runs high while the resistors run high would
  leave the class-AB control in triode.

## Block 1 (lapsyn_bias) and block 4 (lapsyn_obuf)

benches/bias.sp (the reference current 20 us after pd_n, its start-up time) and
benches/pmo.sp (the output buffer's margin into 2 pF, its supply current).

| point | bias: ib uA | bias: t_start us | obuf: pm deg | obuf: idd uA |
|---|---|---|---|---|
| tt, 1.80 V, 27 C, typical | 1.00 | 0.051 | 68.6 | 21.9 |
| ss, 1.62 V, -40 C, high | 0.70 | 0.079 | 68.9 | 20.4 |
| ss, 1.62 V, 105 C, high | 1.04 | 0.090 | 71.6 | 22.4 |
| ff, 1.98 V, -40 C, low | 0.99 | 0.027 | 66.4 | 21.2 |
| ff, 1.98 V, 105 C, low | 1.42 | 0.036 | 66.2 | 22.7 |
| ff, 1.62 V, 105 C, low | 1.36 | 0.062 | 65.8 | 21.5 |
| ss, 1.62 V, -40 C, low | 0.96 | 0.080 | 66.2 | 20.4 |
| ss, 1.62 V, 105 C, low | 1.42 | 0.092 | 66.4 | 22.4 |
| ff, 1.98 V, -40 C, high | 0.72 | 0.026 | 69.5 | 21.2 |
| ff, 1.98 V, 105 C, high | 1.04 | 0.035 | 71.4 | 22.7 |

## Block 5 (lapsyn_vmid)

benches/vmid.sp: vmid - vdd/2, its output impedance up to 1 MHz, the wake-up, the supply
current, after block 5's compensation (doc/failures.md, the vmid ring).

| point | vmid - vdd/2 mV | with 15 uA load mV | Zout ohm | t_up us | idd uA | ipd nA |
|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C, typical | -6.3 | 6.3 | 135 | 1.44 | 26.6 | 0.05 |
| ss, 1.62 V, -40 C, high | -8.8 | 8.8 | 117 | 1.74 | 25.1 | 0.05 |
| ss, 1.62 V, 105 C, high | -6.4 | 6.5 | 230 | 1.57 | 26.4 | 0.31 |
| ff, 1.98 V, -40 C, low | -6.3 | 6.3 | 81 | 1.33 | 26.9 | 0.05 |
| ff, 1.98 V, 105 C, low | -4.6 | 4.7 | 169 | 1.23 | 27.7 | 0.42 |
| ff, 1.62 V, 105 C, low | -6.5 | 6.5 | 184 | 1.17 | 26.7 | 0.43 |
| ss, 1.62 V, -40 C, low | -9.0 | 9.0 | 91 | 1.35 | 25.3 | 0.04 |
| ss, 1.62 V, 105 C, low | -6.6 | 6.7 | 181 | 1.22 | 26.5 | 0.32 |
| ff, 1.98 V, -40 C, high | -6.1 | 6.2 | 104 | 1.70 | 26.7 | 0.05 |
| ff, 1.98 V, 105 C, high | -4.5 | 4.5 | 215 | 1.57 | 27.6 | 0.40 |
