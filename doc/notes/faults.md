# Planted faults

Each planted fault is a patch under `tests/faults/` that puts a slip a designer could make into a
copy of the tree. Sign-off applies it with `patch -p1` from the project root and reruns one row,
which must then fail where it passes on the clean tree. A crash does not count as a catch. The
first lines of every patch say that it is a deliberate test bug.

| fault | patch | slip | row that catches it |
|---|---|---|---|
| logic_period_count_s8 | `tests/faults/logic_period_count_s8.patch` | the period edge count in `dll_ctrl` runs over s8 as well as s0 to s7 | logic_bench (logic.failures) |
| pump_reference_half_resistor | `tests/faults/pump_reference_half_resistor.patch` | the pump reference's unit resistor in `dll_bias` is 22.5 kohm times rscale in place of 45 kohm | loop_bw_max (model.bw_max_mhz) at ff |

## Period edge count over s8

The controller counts the edges of the sampled word twice: over all nine samples for the line
(edges_line) and over s0 to s7 for one period (edges_period). When the period loop also takes
s8, edges_period equals edges_line. A line of one period can then read a third edge and be
taken for a harmonic, which drops lock and starts a new search. The slip only touches the
samples at the end of the line, so most cases of the logic bench still pass. It is caught by
the clk_lg skew sweep at 4.80 GHz, in which one skew of 209 (113 ps) no longer locks to one
period.

| run | tree | logic.failures |
|---|---|---|
| `build/faultcopy_logic_clean/build/run/logic_logic_clean` | clean, commit b15c456 | 0 (39 cases passed) |
| `build/faultcopy_logic_fault/build/run/logic_logic_fault` | patched | 1 (38 passed, skew sweep failed) |

Both runs are `signoff sim signoff/jesspinedll.toml logic` on the committed tables at tt (model
around the Verilated logic). The bench takes about 14 s of CPU, and rebuilding the Verilated
logic about 40 s. Note that the catch rests on one case, so a change to the skew sweep must be
checked against this patch again.

The Verilated models in `build/model` must be rebuilt from the patched RTL, so the fault's build
step cleans them (`make -s -C model clean logic`), so that a copied build whose files are newer
than the patched `dll_ctrl.sv` never runs the clean logic.

## Pump reference resistor at half value

The unit current of the pump reference is set by a resistor into a pmos diode, and the legs of
the band bank and the pump mirror copy it. With the resistor at half value, every pump current
rises, and the loop bandwidth with it. The loop capacitor is unchanged, so the rise goes
straight into f_bw. At ff, where the clean bandwidth is already closest to its 120 MHz limit,
the fault pushes it over. The bandwidth rises by about 1.5 rather than 2, in part because the
reference diode's gate-source drop grows with its current.

| run | tree | corner | bw_min_mhz | bw_max_mhz | bw_ratio |
|---|---|---|---|---|---|
| CI run on a clean clone (commit ec5522d), as given in the README's results | clean | ff | 88.4 | 103.0 | 0.041 |
| `build/faultcopy_pump/build/run/fault_model_ff` | patched | ff | 116.63 | 158.01 | 0.056 |

The faulty run is `signoff sim signoff/jesspinedll.toml model --corner ff` (model, tables from
block benches on the schematic at ff). Every other model row still passes in that run: 16 bands
reject false lock, no point of the sweep stays unlocked, and the cold start takes 0.18 us.

Only ff was run with this patch. At tt the clean figure is 65.1 MHz, and the same rise of about
1.5 would give roughly 100 MHz, inside the limit, so the fault is expected to be caught at ff
alone. The ss run was not made either.

The model bench took 12.5 minutes of wall time and 12.4 CPU minutes for its simulations
(746 s user, 3 s system) at ff. Sign-off reruns the row at all three corners, about 37 CPU
minutes, and CI already runs over its 200 CPU minutes. The fault is therefore planted only by
`signoff run --release`.
