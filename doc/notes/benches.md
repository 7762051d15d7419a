# Bench traps

## A transient that ran twice
ngspice in batch mode runs a `.tran` line of the netlist and then again on `run` in the control block, which doubled every bench's time. The benches start their transient from the control block alone (`tran ... uic`), and the `.meas` lines of the netlist still apply to it.

## Measures with a window
A `.meas` result line carries its window after the number (`vod = 2.4e-04 from= ... to= ...`). The bench parser takes the number and the window, and a line it cannot read gives no value, which stops the bench.
