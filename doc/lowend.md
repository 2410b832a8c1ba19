# Low-end decisions on mismatch seeds

The two decisions at the low end of the count range are the none decision (every row off, the
reference with one and a half units must trip first and before the read edge) and one active cell
against seven empty columns and the empty reference. The race bench reads both on identical
devices at every corner. `make lowend` runs the same bench on fixed mismatch seeds, outside CI,
from mk/lowend.toml: four seeds at each of tt 1.20 V 27 C, fs 1.32 V 70 C and ff 1.32 V 70 C, with
the drawn column extracted and the other blocks as schematics. bench/lowend.py then prints each
decision as the logic's pins give it, the reference's margin to the edge that reads the latches
(`none_margin_us`) and the one-cell column's lead over the reference (`one_lead_us`).

## 1 Results

The full run of twelve seeds waits for the column's new sizes, because the present circuit misses
the none margin at the nominal corners already (signoff/pending). The run below is the only one
made so far: `signoff sim mk/lowend.toml race --corner fs_1p32V_70C --samples 2`, two seeds being
the fewest that `signoff sim` runs, on commit 2127ce2 (2026-12-26), followed by
`python3 bench/lowend.py` on its output folder.

| Corner | Seed | Idle race | none_margin_us | One-cell race | one_lead_us |
|---|---|---|---|---|---|
| fs, 1.32 V, 70 C | 1 | none | 0.443 | winner 3 | 0.671 |
| fs, 1.32 V, 70 C | 2 | none | 0.627 | winner 3 | 0.643 |

Both decisions were right on both seeds. The reference tripped 7.37 and 7.55 us into the race,
against 7.68 us on identical devices in the run of 62cbb93, so neither seed is the slow tail that
the design review's sigma of 0.17 to 0.21 us allows. On seed 2 one empty column tripped 0.62 us
after the reference, still inside the race, and its latch was held by the inhibit. Each run took
about 1,170 CPU-s.
