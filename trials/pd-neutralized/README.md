# trial pd-neutralized: a smaller lower pair with cross-coupled MIM neutralization

An attempt at pd_offset (and with it pd_linearity) of the ledger `spec/unmet.csv`, not merged.

    export PDK=ihp-sg13g2 && make trial TRIAL=pd-neutralized

applies `change.patch` to a copy of the tree in `run/trials/pd-neutralized/` and runs the project's
own flow there on the blocks in `blocks` (gilbert_pd and the core that draws it: benches, layout,
DRC, LVS, finger check, layout rules, extraction, post-layout benches, planted faults, report),
then prints the rows and the unmet list (`flow/trial.tcl`). About 46 CPU-minutes (20 minutes on three cores).

## What it changes
- `cells/gilbert_pd/gilbert_pd.spice`: the lower pair XML1/XML2 100/6 um (ten 10 um fingers) for
  200/6, its layout dummies XMDL with it; two cap_cmim of 10 x 10 um cross-coupled from each X node
  to the opposite V2 input (XCN1 X1-V2N, XCN2 X2-V2P): they inject into X the charge of the V2
  step opposite to the pair's gate-drain overlap, the main term of the offset's edge charge.
- `layout/gilbert_pd.tcl`: 10 um fingers; the 20 um freed is a band holding the two MIMs, the
  rest of the cell where it was (81.2 x 72.18 um, mirror-symmetric).
- `layout/core.tcl`: comments only (the V2 distances of the isolation note).
- `spec/blocks.csv`: gilbert_pd's corner axes take cap (it now holds cap_cmim).

Why: the offset is charge per edge over I_tail*T. Half the pair's W halves its overlap charge and
the neutralization cancels most of the rest, so under ideal squares the offset at the top of the
range falls by 3-4x. What it leaves is the V1-edge term: under the VCO's slow edges through its
buffer the X node dips at every V1 edge, and neither change touches that.

## What it gave
Measured with `make trial TRIAL=pd-neutralized` on 2026-12-18, on the tree of issues 25-28 (CI form:
tt and the two extremes, 8 Monte Carlo samples at tt). Sign-off: gilbert_pd and core DRC 0
violations, LVS match (15/15 and 62/62 devices, every pin of one name), finger check, centroid
(spread 0.0 um) and the core's guard ring pass; the planted faults of both blocks caught as on main
(quad_half not, as on main, ledgered).

| row | schematic | extracted | limit | main |
|---|---|---|---|---|
| pd_offset [deg] | 2.327 | 3.931 (best 3.931) | 3 | 4.045 / 6.360 |
| pd_linearity [% FS] | 2.590 | 4.539 (best 4.539) | 5 | 4.503 / 7.191 |
| mod_feedthrough [dB] | 29.96 | 31.06 | 24 (min) | 33.03 / 33.35 |

At the top of the working range (200 kHz, the core's own tail), ff_bcs / tt / ss_wcs:

| run | schematic | extracted |
|---|---|---|
| offset, ideal squares [deg] | -0.236 / -0.216 / -0.202 | -1.198 / -1.032 / -0.914 |
| offset, ideal squares, Monte Carlo worst at tt [deg] | -0.339 | -1.429 |
| offset, VCO-driven [deg] | -2.327 / -2.272 / -2.250 | -3.931 / -3.756 / -3.619 |
| linearity, ideal squares [% FS] | 0.363 / 0.332 / 0.311 | 1.603 / 1.380 / 1.221 |
| linearity, VCO-driven [% FS] | 2.590 / 2.534 / 2.509 | 4.539 / 4.326 / 4.159 |

At the bench's 100 kHz: offset -0.270 / -0.215 / -0.167 deg schematic, -0.675 / -0.615 / -0.558
extracted (Monte Carlo worst -0.310 and -1.031 deg at tt); linearity 0.359 / 0.299 / 0.244 and
0.850 / 0.795 / 0.722 % FS.

So it meets pd_linearity everywhere and misses pd_offset only under the VCO's drive (extracted,
all three corners). Not merged: it does not close pd_offset, and the hand analysis of the PD
(`flow/block_gilbert_pd.py`) and the tests that pin the lower pair's size have no term for the
neutralization yet.

## History
Issue 20 first drew this trial on a branch (pd-redesign, 58beb74) that never landed and was lost;
its recorded figures (extracted ideal-square top -0.91 / -0.80 / -1.05 deg, VCO-driven top at tt
-3.66 deg) could not be checked. Issue 28 drew it again from the ledger's description; the figures
above are this drawing's, remade by the command above.
