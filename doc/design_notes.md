# Design notes

Each note records a design failure met while bringing up the first cut, with its cause and the fix.

## Metastable load cells drew static current

The first energy run at tt gave 6.8 pJ a read. The extra bitcells that give RWL and the dummy wordline the gate load of a row had free storage nodes, and the operating point left them (and every array row that the bench did not preset) at about 0.79 V on both sides, where each cell conducts from VDD to VSS. A noise-free transient never leaves that point. The load cells now have their storage tied to their own bitlines (Q and BL to VSS, QB and BLB to VDD), so no access transistor conducts, and every whole-macro deck presets all 256 storage nodes with `.ic`.

## The pattern bench counted no correct bits

The first pattern run printed `correct_bits = 0` although every read was right. In an ngspice control block `<` and `>` are taken as redirection, and `linearize` makes a new plot that lacks `v(vdd)` unless it is named. The comparison now uses `lt`, and `v(vdd)` is linearized with the outputs.

## The bitline split is far above the plan's window

The kit's 6T cell with a 0.42/0.15 access device pulls a bitline down at up to 8.2 mV/ps at tt before sense enable, against the plan's 2.4 mV/ps (the sweep run of the datasheet, code 0). When first measured, sense enable followed the row wordline by about 220 ps at trim code 0 (replica trip 107 ps, then two buffer stages), which gave about 1.2 V of split (trim bench at tt, before the fixes below). Since the trim-plate and timepoint fixes below, the split at code 0 is 1071 mV (trim bench at tt in the CI run that the README names). Longer access devices slow the replica column in the same proportion, so they do not help. The trim therefore always picks code 0. A sense-enable path of fewer stages or a replica wordline that leads the row is needed, and the item is open in signoff/pending.

## The plan's replica fault does not fail a row

Cutting the active replica cells from four to one made sense enable later and the split larger. At ss_cold the access time went from 1.43 ns to 1.79 ns at code 0, far inside 4.0 ns (two corner reads in a scratch folder, one with the cut). Tying the replica cells' wordline to the dummy wordline changes nothing on a read, since both wordlines rise from the same edge through equal paths. The planted fault is instead the active cells' storage tied to the wrong rails, which stops RBL from falling, so no read completes at any corner.

## Read energy above the limit

The first energy run with every row preset gave 4.23 pJ a read at tt, against 3.0 pJ. A split of the supply by block showed the sense amplifiers taking 0.84 pC of the 2.35 pC, then timing control 0.35 pC, bitline precharge 0.28 pC, the replica 0.34 pC and the decoders 0.21 pC. Each bitline falls to 0 V within about 300 ps of the wordline, long before the row closes, so closing the row sooner does not save bitline charge. The attempts, each an energy run at tt (`signoff sim signoff/sram16x8.toml energy --corner tt`):

| Attempt | Change | Energy (pJ) |
|---|---|---|
| 1 | Sense amplifier redrawn for charge (input pair 3/0.5, cross-coupled NMOS 3.5/0.15, PMOS 1/0.15), output latch gates at minimum width, trim code 0 (the code the trim picks for a typical die) | 3.37 |
| 2 | Smaller NAND4 stacks and precharge driver in timing_control, precharge pull-ups 0.7 um, predecoder wire 6 fF (40 um at 0.15 fF/um) and 1.5 fF of DOUT wire | 3.14 |
| 3 | A strong SAEB pull-up in the wordline-enable NAND4, to close the row sooner | 3.18, undone |
| 4 | Input pair 2.4/0.5, cross-coupled NMOS 3/0.15, smaller CLKD, WLEN, RWLEN and SAE drivers | 2.99 |

The fourth attempt met the limit with 0.3% to spare, and the input-offset sigma rose to 10.9 mV at ff_hot and sf_hot against 12 mV. The ties that hold an off trim plate at VDD (below) then added 6.5 fJ, to 2.9989 pJ. With the energy deck's largest step cut from 50 ps to 10 ps (below) the same run gives 2.962 pJ. Any block that grows will move the row past its limit again.

## An off trim load still loaded the replica bitline

The bottom plate of a trim load whose switch is off floated. The operating point left it at VSS, and a falling RBL then pulled it below ground until the switch's drain junction clamped it, so part of an off load still slowed RBL. At tt and code 3 the split was 1380 mV when the deck began from its operating point and 1231 mV when it began with every unpreset node at 0 V, where RBL's precharge had lifted the plate to about 1.7 V (two runs of one deck in a scratch folder). Each plate now has two minimum PMOS in series to VDD, gated by PRE_N and its trim bit, so an off plate sits at VDD after every precharge and follows RBL down without reaching ground. Both figures and the 1236 mV that the fix gave at tt (`signoff sim signoff/sram16x8.toml trim --corner tt`) were read with the coarse step described under 'The split was read between timepoints'.

## Trim runs timed out in CI

The trim bench's decks began with an operating point that held the 256 preset storage nodes by `.ic`. It took about 90 s at tt, and for some mismatch samples ngspice stayed in gmin stepping for more than 25 minutes. In the CI run the trim run at tt, sample 2, hit signoff's 30-minute limit, so the split row went unmeasured and the run failed. The read decks now start with `uic` from the presets, every other node at 0 V and reset held for the first nanosecond, and the first clock edge comes at 4 ns. A trim run of four reads then took about 100 s at tt (`signoff sim signoff/sram16x8.toml trim --corner tt`), and about 230 s with the timepoints of the next note and seven runs sharing the machine (the same at ff_hot).

## The split was read between timepoints

The read decks ran with a 50 ps step, which is also ngspice's largest step. Across the bitline edge the solver took single steps of 40 to 50 ps while a bitline moved up to 450 mV, and the split was interpolated between them. At tt and code 0 the split read 1030 mV with that step, 1070 mV with a timepoint every 10 ps and 1070 mV with one every 2 ps (one deck each in a scratch folder). At ff_hot the error hid the first trim unit. Codes 0 and 1 read 1259 and 1258 mV, so the procedure rejected the die as flat and the CI run failed on access and split. The read decks now force a timepoint every 10 ps for 2 ns after each rising clock edge, and codes 0 and 1 read 1112 and 1165 mV at ff_hot. The energy and write decks take 10 ps as their largest step. The read energy at tt moved from 2.999 pJ to 2.962 pJ with it, and to 2.960 pJ at 5 ps (one deck each in a scratch folder). The pattern and reset decks keep a 100 ps step, since their rows count bits and words.

## Sense amplifier latch stalled with long PMOS

Cross-coupled PMOS at L = 0.5 or 1 um left the latch near 0.65 V for more than 0.5 ns, because the kit's pfet_01v8 threshold rises to about 0.9 to 1 V at those lengths. The PMOS stay at L = 0.15 and the offset area went into the NMOS.

## Sense amplifier offset far above budget

With a minimum input pair and a strong tail the offset sigma was 40 to 98 mV. The internal nodes collapsed to 0 V, the input pair went into triode, and the cross-coupled NMOS referred about twice their mismatch to the input. A 6/0.25 input pair and short, wide cross-coupled NMOS (5/0.25) brought the sigma to about 7 mV.

## Data-dependent offset from the output latch

A NAND SR latch with its input NMOS at the top of each stack loaded OUT and OUTB differently with the stored bit, which gave about 30 mV of systematic offset. Each input NMOS now sits at the bottom of its stack, and the systematic offset is below 1 mV.

## Wrong read after a short precharge

With 0.42 um output precharge devices OUT reached only 1.39 V after 1 ns at ss_cold, and the next read came out wrong. They are 0.84 um wide now.

## Latch synthesis

Reading the RTL with read_slang gave no reset latch. It folded the reset of CS and WE into the latch enable, so the result was an isolation latch and an AND gate. The build reads it with `read_verilog -sv`. dfflibmap then chose `lpflow_inputisolatch_1` for a plain latch, so the lpflow cells are excluded. Transparent-low latches needed an OR2 on their gate that took 0.26 ns at tt to close 14 latches against a 0.5 ns input hold time, so the latches are the transparent-high kind behind one NOR2, which closes them in 77 ps. Without `opt` after dfflibmap every latch had its own gate, and without the Liberty read first `check -assert` reported the latch outputs as undriven.
