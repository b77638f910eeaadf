# dll_logic: dead input clock

The logic bench's case with a dead input clock failed. With no input edges, `dll_div8` gives no
clk_lg, and the whole logic ran on clk_lg. The controller could not count, so cal_fail stayed 0,
and the register port was on the same clock, so STATUS could not even be read. A host had no way
to learn that the forwarded clock was missing.

The register block now runs on the host's register clock reg_clk (25 to 200 MHz), and the
controller stays on clk_lg. `dll_cdc` carries the control levels and a restart toggle into
clk_lg, and lock, lol, cal_fail, band and searches back into reg_clk, with the release of
`rst_n` synchronised into each domain. A monitor on reg_clk sends a probe through clk_lg and
waits for its echo. After ClockTimeout (256) reg_clk cycles without an echo while enable is set,
it sets clock_lost (STATUS[5]), and STATUS then reads cal_fail 1 and lock 0. clock_lost clears
once clk_lg runs and a restart written after the loss has come back through clk_lg.

The monitor does not use a free-running toggle flop on clk_lg. A copy of `dll_cdc` with one,
sampled on reg_clk, fails the crossing check at reg_clk of 78.125 MHz against clk_lg of
312.5 MHz. That is an exact sub-multiple of clk_lg / 2, so every reg_clk edge sees the toggle at
the same level and the monitor flags a clock that is running. The echo flop toggles only when it
sees the probe change, so it cannot alias.

The dead-clock case now runs a Verilated `dll_logic` beside the loop model, with reg_clk running
and no clk_lg edge. Every flop starts at 1 in that run, because Verilator resets a flop only on
the falling edge of its clear, and a reset synchroniser that starts at 0 would leave the
controller out of reset.

| run | result |
|---|---|
| logic bench on the hand-written tables of `tests/cases/model/typical` (model), dead-clock case | STATUS 0x24 (cal_fail 1, clock_lost 1, lock 0), hold 1, en 0, 256 reg_clk cycles after the enable write, limit 300 |
| logic bench, the same run, every other case | 35 passed, 0 failed |
| `tests/rtl/run.sh`, clock crossing check in Icarus | 24 passed, 0 failed, clock_lost 260 reg_clk cycles after clk_lg stopped after lock, 256 cycles after the enable write with clk_lg never started |
| `tests/rtl/run.sh` with a free-running toggle monitor | 22 passed, 2 failed, clock_lost at reg_clk 78.125 MHz with clk_lg running |
| `tests/reset/run.sh` with clk_lg never started | `reset_unknowns = 0`, planted case caught |

The logic bench was not run through signoff on measured tables here. Its other cases do not use
the new logic, because the loop model drives `dll_ctrl` alone.
