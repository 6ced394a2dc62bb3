Design review
=============

The design review of the plan, held before design work, gave findings R1 to
R13, and a second reading of the plan added four cases (R14 to R17). Findings
R18 to R21 were met while the circuits were built, R22 to R26 come from a
review of the first transistor cut, R27 was met while repairing it, and R29 comes
from the review of the drawn VTCs. Each row names the test or
run that checks it. A status of *open* means the run exists and does not pass
yet, and *pending* means the part it needs is not built. The figures behind
each status are in the README's results table and in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R1
     - With slow, merging edges the interpolator weights become load times
       slope, so unequal VTC loads move crossing 4 by 1 LSB and codes 8k-1 and
       8k go missing.
     - serious
     - Dummy inverters give every VTC output the load of 64 units; the
       interpolator bench is driven by the real VTCs.
     - tdi bench (17 crossings), ramp
     - met at tt and ff_cold; open at ss_cold and ss_hot (tdi bench)
   * - R2
     - A 4-bit trim of about 4 mV steps cannot reach the offset range, and a
       search that keeps the last code below the reference leaves a whole step.
     - serious
     - Trim figures referred to the converter input, about 6 mV steps over
       -8 to +7 steps, SEARCH adds half a step while the search runs.
     - vtc_offset (untrimmed, trimmed, codes), vtc_gain (trim step)
     - open: 4.94 mV worst, 2 of 60 above 4.7 mV, in 20 samples at tt with
       a 0.3 um trim unit and fixed pads (step about 5 to 6.7 mV at the
       converter input) and the search at reltol=1e-4; 5.97 mV on the
       0.42 um unit (VTC and bench failure notes)
   * - R3
     - With INP taken from the P-side plate, vtc_lo's crossing lands at
       +8 LSB.
     - moderate
     - One polarity for every leaf: INP from the M-side top plate. With the
       PMOS pairs used here the wider half sits on INM for vtc_lo (2:4), see
       R18.
     - vtc_offset untrimmed at tt, ramp
     - fixed
   * - R4
     - A NAND set/reset latch fed by falling edges ends with Q = 1 in both
       arrival orders.
     - serious
     - First-arrival latch: NAND pair on rising inputs, reset by the inputs
       returning low.
     - srlatch bench, both orders at 1 ps
     - first arrival met at every corner; resolution open at ss_cold and ss_hot
   * - R5
     - The comparator budget was set at the gate; through a_seg it is 9 to
       10 mV at the input and a 20-sample run fails 25 mV.
     - serious
     - Budget at the converter input; cmp_offset moves Vd through the front
       end and reads each comparator's latch at two placed inputs.
     - cmp_offset, 20 samples
     - met: 140 reads from -23.6 to +23.6 mV in 20 samples at tt, each
       comparator placed from its own slope and a pair that cannot give a
       zero stopping the bench (bench failure notes); within 0.84 mV of a
       bisection at reltol=1e-4 on samples 1 and 4
   * - R6
     - A comparator with zero input resolves late and the VTCs fire on a
       half-switched DAC.
     - serious
     - dacctl latches the decision and forces an undecided segment down at a
       clock generator deadline; C[j] comes from dacctl.
     - tests/cases/threshold_samples.txt through the ramp bench
       (thresholds bench); trip bench at ss_cold
     - open: met at tt; at ss_cold a decision at the deadline leaves
       its segment half switched at FIRE, 7 LSB (cdac failure notes)
   * - R7
     - At ff_cold with low VTC gain, 1.5 ps of interpolator mismatch is
       0.18 LSB and the model's DNL fails.
     - serious
     - VTC gain at least 3 ps/mV at ff_cold, interpolator and latch mismatch
       at most 1.0 ps sigma.
     - vtc_gain, tdi bench, model_dnl (pending)
     - open: interpolator mismatch about 0.19 LSB sigma; model pending
   * - R8
     - Comparator inputs held in triode add 160 to 315 fF to each top plate,
       and alpha falls to 0.37 to 0.5.
     - serious
     - Load table for C_top, alpha at least 0.45.
     - alpha printed by the ramp bench
     - open: alpha 0.459 at tt and 0.426 at ff_cold on the 16-sample list,
       with the comparators reset before the join (R24)
   * - R9
     - Clock insertion and a three-gate dacctl push the conversion past
       2.4 ns at ss_hot.
     - serious
     - Sampling phase through at most two inverters, CAP through the same
       insertion, dacctl one gate and a driver.
     - ramp at ss_hot, ramp300
     - open: the fine stage is undecided at CAP at ss_cold and ss_hot
   * - R10
     - About 2,000 PSP instances give 40 to 60 minutes per ramp.
     - serious
     - Cost as a design target: searches on a slice, weighted inverters as
       one device, cost per conversion recorded.
     - ramp prints seconds per conversion; CI wall time and core-minutes
       per bench in the README
     - open: the trim search and the offset reads run on a slice with the
       VTCs' own latches only, and KLU at the fine setting; a vtc_offset
       sample still costs about 12 to 13 min under load and a cmp_offset
       sample about 2 to 3.5, against 5 and 2 (README cost table)
   * - R11
     - The planted fault on vtc_lo's calibration units cannot be built and
       would not move DNL past 0.7 LSB.
     - moderate
     - Plant a tdi weight slip (crossing 6 weighted 3:5); offsets are measured
       through the converter input.
     - fault on model_dnl
     - pending (model)
   * - R12
     - On-chip reference decoupling of 5 to 50 pF behind 10 ohm leaves 0.1 to
       0.2 LSB at FIRE.
     - moderate
     - No reference decoupling; the error at FIRE is measured.
     - ramp (residue settling)
     - open: 6.6 LSB at tt from a late comparator 1 decision
   * - R13
     - Clock generator and interpolator exceed their power lines.
     - moderate
     - New split of 2.1 mW, 0.4 mW for the logic.
     - power bench
     - open: 2.95 mW at tt
   * - R14
     - The logic captures C and F after the analog resets if the routed clock
       tree delays CAP by more than the reset gap.
     - serious
     - C and F hold until the resets, 0.15 ns (ff_cold) to 0.30 ns (ss_cold)
       after CAP; the flow must constrain C and F with this window.
     - flow timing rows
     - pending (flow)
   * - R15
     - Transmission gates at a mid-supply VCMV barely conduct at ss_cold.
     - serious
     - VCMV at 0.35 V, references at 0.30, 0.15 and 0.00 V, NMOS switches
       only, PMOS input pairs in comparators and VTCs.
     - ramp at ss_cold, residue settling row
     - open: the C-DAC settles at ss_cold, the conversion misses CAP (R9)
   * - R16
     - One noisy conversion per trim bit leaves VTC offsets above 4.7 mV in
       a third of channels.
     - serious
     - The sequencer decides each bit by a majority of at least 31
       conversions, a count that ngspice runs set to 1.
     - logic bench with budgeted noise
     - pending (sequencer)
   * - R17
     - The power row omits the synthesised logic.
     - moderate
     - The power bench adds the logic's estimate from synthesis and OpenSTA.
     - power bench
     - fixed
   * - R18
     - At ss_cold an NMOS switch passes 15 uS/um at 0.5 V, so the plan's
       VRT = 0.5 V cannot settle the DAC.
     - serious
     - References moved to 0.30, 0.15 and 0.00 V; the DAC's common mode
       shift is absorbed by PMOS input pairs.
     - ramp at ss_cold
     - fixed; ss_cold limited by timing (R9)
   * - R19
     - The comparators' common-mode kickback flows through bottom-plate
       switches of different impedance and gave systematic offsets of up to
       31.5 mV at tt.
     - serious
     - Unit switches sized for equal impedance at VRT, VCM and VRB.
     - cmp_offset at tt
     - open (R26)
   * - R20
     - The trim search decided its last bits on simulator error. With loose
       tolerances the latch-input time differences moved by up to 13 ps with
       the time grid, and the same circuit gave trim codes 8, 8, 8 or
       10, 5, 7.
     - serious
     - Fine-stage benches at reltol=5e-4 and trtol=7 (within 4 ps of
       reltol=1e-4); every search transient must reach its stop time.
     - vtc_offset, ramp search
     - fixed
   * - R21
     - The operating point of the whole converter failed at ss_cold in gmin
       and source stepping, so the search never ran there.
     - moderate
     - Every bench raises its supplies, references, bias and control pins
       from 0 V over the first 0.2 ns.
     - ramp at ss_cold
     - fixed
   * - R22
     - At ss_cold FIRE rises 1.84 ns after sampling and CAP 2.63 ns after it,
       but the fine stage needs about 1.75 ns after FIRE, so F is captured
       before the latches decide.
     - serious
     - CAP from an RC tap late in the track phase, FIRE held over the CLK
       rising edge until CAP, C held in a latch in each dacctl.
     - ramp at every corner (capture_margin), clkgen bench
     - fixed: capture margin 1.29, 0.43, 0.61 and 1.66 ns at tt, ss_cold,
       ss_hot and ff_cold on the 128-sample ramp, every corner within 1 LSB
   * - R23
     - The NMOS boost pair leaves subthreshold only in the last 80 mV before
       the output trips, so it adds about 8% of gain and the planted
       boost-pair fault cannot be caught.
     - serious
     - A PMOS cross-coupled pair with its own tail, released by
       NAND(FIRE, AP, AM) when either side trips, and a row of the gain with
       and without its tail.
     - vtc_boost (boost_ratio), vtc_gain, tdi, the crossed boost-pair fault
     - open: the boost gives 1.30 to 1.45 times the gain at tt and ff_cold
       against about 2 asked; the row and the fault are in place (VTC
       failure notes)
   * - R24
     - dacctl does not latch U, so the comparators stay in evaluation until
       after CAP and their inputs add about 61 fF each to the joined top
       plates; alpha is 0.42.
     - serious
     - U and D both held while DL is high, comparators reset at the
       deadline ahead of the join, a faster comparator reset.
     - dacctl bench (dacctl_hold), alpha printed by the ramp
     - fixed at tt: alpha 0.459 on the 16-sample list (0.426 at ff_cold)
   * - R25
     - Interpolator and latch mismatch of 0.19 LSB sigma per crossing fails
       model_dnl with about 89% probability.
     - serious
     - More picoseconds per LSB (R23, R24), then size the interpolator units.
     - tdi bench with mismatch at ff_cold, model_dnl
     - open: the gain at tt rose by 6% and alpha by 8%; the units are not
       resized and the model is not built
   * - R26
     - The comparators' common-mode kick meets unequal switch paths, which
       gives comparators 1 and 7 systematic offsets of -15.7 and +11.2 mV at
       tt and -30.5 and +22.5 mV at ss_cold.
     - serious
     - Remove the kick at its source. Tried and not kept: dummy channels on
       CLKB (more mismatch), VRT switches of 7 um (offsets met, worst 15.4 mV
       in 20 samples, but alpha fell to 0.376), drains released after the tail
       (worst 26.4 mV in 20 samples). About 8 mV at ss_cold comes from other
       segments switching on their own decisions (cmp failure notes).
     - cmp_block (kick_cm_mv), cmp_offset without mismatch at tt and ss_cold
     - open
   * - R27
     - The decision latch in dacctl drove the unit switch gates straight from
       kit nand3_1 and a22oi_1 cells, which took 0.4 to 0.7 ns at ss_cold,
       so the segments switched after the join and the residue moved by 14
       to 38 LSB in the 100 ps before FIRE at the slow corners.
     - serious
     - Transistor set gates with 3 um NMOS and inv_4 line drivers; a late
       down decision can no longer join a held up decision.
     - dacctl bench (dacctl_hold), residue_settling and alpha at ss_cold and
       ss_hot
     - fixed: alpha 0.48 at ss_cold and ss_hot on the 128-sample ramp;
       residue_settling still open (0.33 to 1.66 LSB)
   * - R29
     - The outer VTC crossings move out with supply and temperature. At ff,
       1.32 V and 85 C the trims saturate and the ramp reads 2 LSB.
     - serious
     - No tail reservoir, and one more skew unit on vtc_hi.
     - ramp_ff_hot, make crossed-ramp
     - fixed: 1 LSB
