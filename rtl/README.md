# Encoder

The encoder turns the two thermometers of a conversion into the output code. It counts the ones in the coarse thermometer (k) and in the fine thermometer (m) and forms

    code = clamp(8k + m - 5, 0, 63)

Counting ones makes both thermometers bubble tolerant. The arithmetic follows the conversion arithmetic of the architecture, so a sample with k comparators above their thresholds and m fine crossings below its residue lands on the ideal code floor(Vd / LSB) + 32.

We register C and F on the rising edge of CAP and register the code on the next edge. The code for the conversion captured at CAP edge n is therefore on D after CAP edge n+1. The analog resets follow CAP by about 400 ps and give the capture its hold margin. The reset is asynchronous and clears every register, so D reads 0 from the moment rst_n falls.

| port | direction | width | function |
|---|---|---|---|
| cap | in | 1 | capture clock, rising edge |
| rst_n | in | 1 | asynchronous reset, active low |
| c[7:1] | in | 7 | C[j] is 1 when the input is above coarse threshold j |
| f[16:0] | in | 17 | F[i] is 1 when the residue is above fine crossing i |
| d[5:0] | out | 6 | output code, one CAP cycle after capture |

## Testbench

`make -C rtl sim` compiles `rtl/tb/encoder_tb.sv` with Icarus (`-g2012`) and runs it. The testbench:

- holds reset with unknown inputs and counts output bits that are X or Z before the first CAP edge, during reset and in the first cycle after it;
- drives every k from 0 to 7 with every m from 0 to 17, each clean, with a bubble in F and with a bubble in C, which covers both clamps;
- drives 500 random patterns;
- asserts reset between CAP edges and checks that D clears without a clock;
- compares every code with a reference computed in the testbench, one cycle after its capture.

It prints `failures = N` and `unknown_outputs = N` and exits non-zero when either is not 0. The last run gave 939 checked codes, 0 failures and 0 unknown outputs.

## Co-simulation in ngspice

`rtl/encoder_cosim.sv` wraps the encoder with one input vector and one output vector for the d_cosim model on Icarus. `make -C rtl cosim` builds `build/cosim/encoder.vvp` from source.

| vector | bits |
|---|---|
| in[25:0] | {rst_n, cap, c[7:1], f[16:0]} |
| out[5:0] | d[5:0] |

`benches/encoder_cosim.spice` holds the subcircuit:

    .subckt encoder_cosim RSTN CAP C1 ... C7 F0 ... F16 D0 ... D5 VDD VSS

Each input passes through an adc_bridge with its threshold at vdd/2 and a 1 ps delay. The outputs return through a dac_bridge that swings from 0 to vdd with 20 ps edges. An unknown output bit sits at vdd/2, where the code readers flag it as undecided. The d_cosim instance has a 1 ps output delay. Each data input carries 2 fF (a flop D pin is 1.5 fF in the typical Liberty), and CAP and RSTN carry 5 fF each for the buffer at the root of their trees. The dac_bridge outputs are referred to ground and the bridge levels come from the vdd parameter, so VSS must be the ground node. d_cosim lists the MSB of a vector first, which the instance lines follow.

The subcircuit names the compiled model as `$ROOT/build/cosim/encoder.vvp`:

- In a plain deck run by signoff, signoff replaces `$ROOT` with the project root in the deck and in every file it includes, and passes the model to ngspice through a link in its run folder.
- A command bench calls `fagtwostepadc.cosim.write_subcircuit(folder)` and includes the copy it writes. The copy names the model as `./encoder.vvp`, a link that the same call places in the folder, so ngspice must run in that folder.
- `scripts/encoder_cosim_check.py` does the same for plain ngspice runs of the check deck.

Two hazards of d_cosim shape this scheme. ngspice lowercases string parameters, so an absolute path with capitals in it would not be found, which the relative link avoids. When the vvp file cannot be opened, d_cosim prints "Unable to open input file" and either runs on with frozen outputs or hangs. `write_subcircuit` therefore refuses a model that is missing or older than its sources, and `fagtwostepadc.ngspice.run` treats that message as a failed run and kills a run that passes its time limit.

`benches/encoder_cosim_check.sp` drives nine conversions through the subcircuit with 50 ohm sources and 50 ps edges. The patterns cover both clamps, a bubble in each thermometer and a return from the top clamp. It reads D once after reset and one CAP cycle after each capture, ten readings in all, and prints `code_errors` and `undecided_bits`. Run it with `make -C rtl cosim-check` (or `python3 scripts/encoder_cosim_check.py --vdd 1.08`).

| vdd | codes read | code_errors | undecided_bits | ngspice time |
|---|---|---|---|---|
| 1.20 V | 0 0 0 1 28 32 45 63 63 14 | 0 | 0 | 0.3 to 0.7 s |
| 1.08 V | same | 0 | 0 | 0.5 s |
| 1.32 V | same | 0 | 0 | 0.6 s |

The deck has no transistors, so the corner only sets the supply.

## Power estimate

ngspice does not simulate the logic, so `scripts/logic_power.py` (or `make -C rtl power`) estimates it:

1. Yosys synthesises `rtl/encoder.sv` (read_slang) onto the kit's typical Liberty, sg13g2_stdcell_typ_1p20V_25C.
2. Icarus runs the gate-level netlist for 1024 conversions of a 97 MHz full-scale sine at 200 MS/s, with C and F low between captures as the analog resets leave them. The testbench checks every code against the ideal one and writes a VCD.
3. OpenSTA reads the VCD with a 5 ns clock on CAP, 50 ps input edges and 5 fF output loads, and reports the power.

The kit's Verilog cell models use specify constructs that Icarus rejects, so the gate-level run uses models that Yosys builds from the Liberty functions. Vectorless propagation is not used, because OpenSTA's density model lets activity grow through the counting XOR trees to about 33 toggles a cycle and reports 2.2 mW.

Many kit cells carry a default internal_power group beside their state-dependent (`when`) groups. OpenSTA adds both, which doubles the clock-pin energy of every flop. A single sg13g2_dfrbpq_1 clocked at 200 MHz gives 12.8 uW in OpenSTA with the kit's Liberty, 6.5 uW with the default groups removed, and 20 fJ a cycle (4.0 uW) in ngspice on the kit's transistor netlist at tt. The script therefore reports power from a run-time copy of the Liberty without those default groups, and prints the figure from the unchanged Liberty beside it.

| figure | value |
|---|---|
| cells | 142 |
| flops | 30 |
| gate-level code errors | 0 |
| logic_power_mw (state-dependent groups) | 0.368 mW |
| logic_power_stock_liberty_mw | 0.569 mW |
| run time | about 2 s |

The figure is an estimate of the encoder alone. It has no wiring, no clock tree and no switching of the CAP net, and a zero-delay simulation counts no glitches. Note that the budget leaves 0.4 mW for all synthesised logic, and the encoder alone takes most of it.
