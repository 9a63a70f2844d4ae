# Design notes

Each design failure met while building Hosta, with its cause and its fix. Newest block of
work last. Figures name the run that made them.

## Sizing tables and measurement code

- **Delay table, x1 inverter into 1 pF at ss_cold** (tools/delay.py): the 10-90% rise is
  about 18 ns, longer than the 10 ns half period of the table's first test clock, so the
  1 pF rows failed with "no rising crossing". Fix: the table's test period is 50 ns.
- **gm/ID look-up on pfet_01v8** (tools/gmid.py summary): the model's gm/ID is not monotonic
  in |VGS| (a kink near 0.9 V), so the first summary read the weak-inversion crossing
  (0.002 uA/um at gm/ID = 15, L = 0.15 um). Fix: the look-up takes the crossing nearest
  strong inversion, and the table's summary warns of the kink.
- **Hann fit on the ideal loop** (design review R6, tests/test_measure.py): over 720 start
  phases the Hann-weighted fit errs by up to 0.018 dB (median 0.005 dB; 2.5% of phases over
  0.01 dB), not "under 0.01 dB" as the review stated; the rectangular fit's worst, 0.194 dB,
  confirms the review. Hann-squared (0.033 dB) and Blackman (0.024 dB) windows do worse, so
  Hann stays. The review's strict bound stays in the tests as a listed expected failure; the
  0.018 dB is five times under the 0.1 dB row.
- **wrdata reader** (tools/measure.py): its "no header line" error is a ValueError and was
  swallowed by the reader's own `except ValueError`, so a file without a header was read
  with its first row as names. Fix: the header is tested first, then the error raised.
- **Start-up sampling window** (tools/measure.py): the window check asked for a full period
  before the first sample, which rejected start-up records sampled from cycle 0. Fix: only
  the first sample instant must lie inside the record.
- **Test-case generator** (tests/cases/make_cases.py): the closing row of a synthetic record
  held the previous cycle's Y, which would have corrupted the last Y sample; fixed before any
  test used it.
