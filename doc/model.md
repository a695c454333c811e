# The phase-interpolator model

veering starts every design from the model of "The Oscillation Frequency of
CML-based Multipath Ring Oscillators" (sections II.2, II.3 and III.1). Each
stage is an ideal summer, weight 1 - a on the main input from node k-1 and a on
the forward input from node k-2, followed by a single pole
H(jf) = A / (1 + j f/f0). The ring can oscillate where det(M(H) - I) = 0, M being
the loop matrix. For N stages M has (1 - a)H at (k, k-1) and aH at (k, k-2), and
an entry whose source wraps round the ring crosses the p/n swap and takes a
sign -1. For four stages this gives the paper's eq. (8):

    (2a^2(a-1)^2 + (2a-1)^2) H^4 + 4a(1-a)^2 H^3 + 2a^2 H^2 + 1 = 0

A root H* is a mode of the ring when a single pole can give its phase, that is
when its angle lies strictly inside (-90, 0) degrees. The mode then runs at
fs/f0 = x = tan(-arg H*) and needs a DC gain of at least
A_min = |H*| sqrt(1 + x^2). The wanted mode is the one with the least A_min; a
ring with A_DC between that and the next mode's gain can only start in the
wanted one.

In the four-stage wanted mode each node lags the one before by 45 degrees, so
H* = 1 / ((1 - a) e^{j pi/4} + a e^{j pi/2}), which gives

    fs/f0 = 1 + sqrt(2) a / (1 - a),    A_min = sqrt(2) / (1 - a)

This closed form is what we check the solver against.

## The solver

`src/model.rs` builds the characteristic polynomial (-1)^N det(M(H) - I), whose
constant term is 1. For four stages it takes the coefficients of eq. (8); for
3, 5 and 6 stages it evaluates the determinant at the N+1 roots of unity and
interpolates by an inverse DFT. The tests hold the two equal to 1e-12 at 41
alphas. The roots are the eigenvalues of the companion matrix (nalgebra's Schur
form).

Note that nalgebra's double-shift QR has no exceptional shift and never
converges on an orthogonal companion, which is what eq. (8) gives at alpha = 0
(1 + H^4). The solver bounds the QR at 100 sweeps a degree and, where it fails,
takes the companion of p(z + s) for s = 0.25, -0.375 and 0.5 in turn, then
polishes each root with up to three Newton steps on the unshifted polynomial,
keeping a step only where |p| falls. If no shift converges the solver returns
an error. Four stages at alpha = 0 and at alpha = 1 go through the first shift
(the Rust test orthogonal_companion_converges holds the roots of 1 + H^4 to
1e-12).

A root is kept only where its angle is strictly inside (-pi/2, 0) and
x <= 1e6. The edge matters at alpha = 1, where eq. (8) has double roots at +-j:
the computed roots lie within about 1e-8 of the axis, either side, and the rule
rejects them whichever side they fall. No admissible root is reported as "no
solution". An alpha outside [0, 1] is refused before any root is taken,
because the rule alone would keep roots at -0.01 (x 0.986), 1.01 (x 144) and
1.5 (x 5.24).

## Using it

    veering model --alpha 0.341              # fs/f0, A_min and the other modes
    veering model --sweep 0:0.5:0.05 --json  # a table, or JSON for scripts
    veering model --stages 6 --alpha 0.9     # 3 to 6 stages, default 4
    veering model --check                    # the paper's figures against ours

Bad input (an alpha outside [0, 1] or not a number, a stage count outside 3 to 6,
a sweep that is not START:STOP:STEP with a positive step, STOP at least START and
at most a million points) is refused with exit code 2 and a message naming the
value, and nothing goes to stdout.

## Published checks

`veering model --check` (run on the commit that added this note):

| check | figure | ours | published | difference |
|---|---|---|---|---|
| alpha 0, four stages (eq. 9) | fs/f0 | 1.000000 | 1 | 0 |
| alpha 0, four stages (eq. 9) | A_min | 1.414214 | sqrt 2 | 0 |
| alpha 1, four stages (eq. 10) | fs/f0 | no solution | no solution | |
| three-stage single-path ring | fs/f0 | 1.732051 | sqrt 3 | 0 |
| three-stage single-path ring | A_min | 2.000000 | 2 | 0 |
| alpha 0.341, four stages (III.1) | fs/f0 | 1.731786 | sqrt 3 | -0.015 % |
| alpha 0.341, four stages (III.1) | A_min | 2.145999 | 2.145 | +0.047 % |

The first five are held to 1e-9 and the last two to 0.1 %, because the paper
rounds them. Our 0.341 point agrees with the closed form (1.7318 and 2.1460) to
1e-9.

## Sweep

`veering model --sweep 0:0.5:0.05`, four stages. No second mode is admissible at
any of these alphas.

| alpha | fs/f0 | A_min |
|---|---|---|
| 0.00 | 1.000000 | 1.414214 |
| 0.05 | 1.074432 | 1.488646 |
| 0.10 | 1.157135 | 1.571348 |
| 0.15 | 1.249567 | 1.663781 |
| 0.20 | 1.353553 | 1.767767 |
| 0.25 | 1.471405 | 1.885618 |
| 0.30 | 1.606092 | 2.020305 |
| 0.35 | 1.761500 | 2.175713 |
| 0.40 | 1.942809 | 2.357023 |
| 0.45 | 2.157084 | 2.571297 |
| 0.50 | 2.414214 | 2.828427 |

mpro4's tail steers alpha from 0 to 0.5 (14 of 28 units), so the model's tuning
range is 1 to 2.41 f0 for a gain of 1.41 to 2.83.

Six stages show the other modes. `veering model --stages 6 --sweep 0:1:0.1`
finds a second admissible mode from alpha 0.7 on, needing 6.76 times the wanted
mode's gain at 0.7, 2.53 times at 0.8 and 1.48 times at 0.9. At alpha 1 the two
are equal, because a six-stage ring of forward paths alone is two three-stage
rings.

## Independent checks

**numpy determinant** (`tests/crosscheck/det.py`, in `make test-model`). For 3
to 6 stages and the 200 alphas 0, 0.005, ..., 0.995, numpy's own determinant of
M - I at every root the solver reports stays below 1e-9. Its matrix for four
stages is also held equal to one written from the paper's node equations (A from
-D and -C, B from A and -D, C from B and A, D from C and B). numpy's roots of
eq. (8) give the same fs/f0 and A_min to 1e-9 relative. Worst residuals in the
run on the commit that added this note: 5.5e-16 (3 stages), 8.4e-16 (4),
1.8e-15 (5) and 9.5e-14 (6). `tests/crosscheck/det_test.py` holds the check to
its limits: an A_min 2e-9 off either way and a root moved by 1e-8 fail, 0.5e-9
and 1e-12 pass, and a garbled, empty or short sweep fails.

**ngspice macromodel** (`models/macromodel.sp`, `make test-macromodel`). Four
differential stages of ideal VCVS summers, each followed by R and C per side
(f0 = 1 GHz), with the p and n wires crossed where the ring wraps. For each
alpha the control script bisects the DC gain in 15 transients (the two bracket
ends at 4 and 1, then 13 halvings): a 32 ns run from a 2 mV kick, judged by the
largest differential swing in 28 to 32 ns against 6 to 10 ns. fs comes from 20
rising zero crossings of the last run that grew. The run takes about 20 s on one
thread. Result on the commit that added this note, against
`veering model --sweep 0:0.5:0.05 --json`:

| alpha | fs/f0 solver | fs/f0 deck | diff | A_min solver | A_min deck | diff |
|---|---|---|---|---|---|---|
| 0.00 | 1.00000 | 1.00023 | +0.023 % | 1.41421 | 1.41438 | +0.012 % |
| 0.05 | 1.07443 | 1.07459 | +0.015 % | 1.48865 | 1.48871 | +0.004 % |
| 0.10 | 1.15713 | 1.15734 | +0.018 % | 1.57135 | 1.57147 | +0.008 % |
| 0.15 | 1.24957 | 1.24967 | +0.008 % | 1.66378 | 1.66377 | -0.001 % |
| 0.20 | 1.35355 | 1.35366 | +0.008 % | 1.76777 | 1.76777 | 0.000 % |
| 0.25 | 1.47140 | 1.47156 | +0.011 % | 1.88562 | 1.88569 | +0.004 % |
| 0.30 | 1.60609 | 1.60630 | +0.013 % | 2.02031 | 2.02045 | +0.007 % |
| 0.35 | 1.76150 | 1.76159 | +0.005 % | 2.17571 | 2.17572 | 0.000 % |
| 0.40 | 1.94281 | 1.94285 | +0.002 % | 2.35702 | 2.35701 | -0.001 % |
| 0.45 | 2.15708 | 2.15705 | -0.002 % | 2.57130 | 2.57123 | -0.003 % |
| 0.50 | 2.41421 | 2.41408 | -0.006 % | 2.82843 | 2.82831 | -0.004 % |

Every figure is within 0.025 % against the 2 % gate. The deck's fs is taken
at the top of the final gain bracket, where the frequency of this model rises
slightly with gain, so it reads up to about 0.026 % high. The comparison script
has its own cases in `tests/crosscheck/macromodel_test.py` (just inside and
just past 2 % on both figures in both directions, missing, empty and garbled
files, missing and duplicate alphas, a null solution, an ngspice error line and
a missing end line).

## The h3_sign fault

`tests/faults/h3_sign.patch` flips the sign of the H^3 term of eq. (8) in
`src/model.rs`. signoff plants it in a copy of the project and runs
`make test-model`, which must fail with `eq8_matches_determinant ... FAILED`
(signoff/mpro4.toml). In a copy, five Rust tests fail on it: the closed form,
eq. (8) against the determinant, the 0.341 point, the published checks and the
rise of fs with alpha.

## Benchmark

`make bench-model` (`cargo bench --bench solver`) solves 1000 alphas from 0 to
1, 21 times, and prints the median. On this 8-core machine, on the commit that
added this note: 4.3 ms for four stages and 15.1 ms for six, against the plan's
50 ms. The six-stage solve costs more because its polynomial comes from seven
determinants.
