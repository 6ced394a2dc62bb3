# Encoder, co-simulation and power estimate

## Model path lowercased by ngspice

A check deck with the vvp file under a folder with capitals failed to load the model, and the log showed the path in lower case. ngspice lowercases string parameters of `.model` lines, sim_args included. `fagtwostepadc.cosim.write_subcircuit` now links the model into the run folder and names it by a relative path in lower case, as signoff does for plain decks.

## d_cosim without its model

With the vvp file missing, d_cosim printed "Unable to open input file" and then either finished with exit code 0 and frozen outputs (7 of 10 codes wrong) or hung. Two of four repeated runs hung. The helpers now check that the model exists and is newer than its sources before running, `fagtwostepadc.ngspice.run` fails on that message, and it kills the process group after its time limit.

## Vectorless power of the counting logic

With 0.5 toggles per cycle set on the inputs, OpenSTA propagated transition densities through the XOR trees of the counters up to 6.6e9 per second (33 a cycle) at the output flops and reported 2.2 mW. The density model assumes inputs that toggle independently in time, while registered inputs all toggle at the clock edge. The estimate now reads its activity from a gate-level Icarus run.

## Internal power counted twice

A single sg13g2_dfrbpq_1 with only its clock toggling at 200 MHz gave 12.8 uW in OpenSTA, twice the 6.5 uW that its Liberty tables give (32 fJ a cycle). Removing the default internal_power group beside the `when` groups gave 6.5 uW, so OpenSTA adds the default group to the state-dependent ones. The same cell in ngspice on the kit's transistor netlist took 20 fJ a cycle at tt. 91 pin groups in 33 cells of the typical Liberty have this shape. `scripts/logic_power.py` now reports from a run-time copy without those default groups, and prints the unchanged figure beside it.

## Kit cell models in Icarus

Icarus 13 rejects the kit's Verilog cell models ("ifnone with an edge-sensitive path is not supported"). The gate-level run uses models that Yosys writes from the Liberty functions instead.

## VCD scope for OpenSTA

With `$dumpvars(1, dut)` OpenSTA annotated only the 32 ports and left 475 pins without activity. It takes pin activity from the cell instances' own scopes, so the testbench dumps the whole hierarchy below the design, and the script fails when any pin is left unannotated.
