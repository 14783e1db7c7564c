# Notes on the replica core

## Eight replica cells on the drawn bitline pitch

The replica column now has eight active cells on an RBL that spans only them, and RWL reaches only their 16 access gates from one row driver. The replica cell is drawn turned, so that the bitlines cross its 2.32 um side and the wordline runs along its 4.83 um side, and the array's estimated wire follows that pitch (5.57 fF of wire a bitline against 11.6 fF, and 6.52 fF a wordline against 3.13 fF). Extraction (capacitance only, without the devices) gives RBL 15.1 fF and RWL 7.6 fF, against 24.8 fF and 20.4 fF with 16 cells on the old pitch and its 3 by 2 um units.

Each step was read with the trim bench at tt on the nominal die (`signoff sim signoff/sram16x8.toml trim --corner tt --samples 0`) and the split energy deck at tt (`signoff sim signoff/sram16x8.toml energy_split --corner tt --at trim_code=N`) at the die's TRIM_OK code. The first and last rows ran in the tree before and after the change, the others in copies of the tree. The last row's energy run (`signoff sim signoff/sram16x8.toml energy --corner tt`, code 2) also gave 3.409 pJ.

| Step | Split, code 0 to 7 (mV) | TRIM_OK code | Replica core (pC) | Replica wordline (pC) | Read energy (pJ) |
|---|---|---|---|---|---|
| 16 cells, two RWL drivers, 3 by 2 um units | 98, 129, 172, 205, 256, 290, 331, 362 | 5 | 0.387 | 0.115 | 3.927 |
| 8 cells, one RWL driver, same units and pitch | 109, 171, 257, 322, 420, 483, 555, 611 | 3 | 0.323 | 0.058 | 3.694 |
| 8 cells, turned cell and array pitch, same units | 50, 109, 208, 289, 418, 501, 600, 675 | 3 | 0.320 | 0.053 | 3.544 |
| As above, 1.8 by 1.8 um units, SAE buffer's second stage 4.3/1.08 um | 173, 219, 284, 327, 402, 446, 500, 538 | 2 | 0.250 | 0.053 | 3.409 |

## Units of about 5 fF move sense enable too little

With eight cells the plan asked for units of about 5 fF. The MIM generator draws units below its 2 um default, and 1.7 by 1.7 um units (about 7.1 fF) were DRC clean, but code 7 then came only 20.7 ps after code 0 at ff_hot against the 20 ps of trim_span (`signoff sim signoff/replica_core.toml delay` at five corners, in a copy of the tree). The units are 1.8 by 1.8 um (about 7.9 fF), which give 23.5 ps there. On the turned pitch the data bitline is lighter, so a picosecond of sense enable is worth more split, and these units give about 50 mV a code at tt rather than 30 mV.

## The lead over-cancelled on the turned pitch

With eight cells, one RWL driver and the first SAE buffer, the lead cancelled more than the path after RWL. RWL with half the gates rises sooner, and the row wordline with its longer wire later. On the turned pitch code 0 read 50 mV at tt. Slower second stages of the SAE buffer lengthen the path after RWL, and each raised code 0 and the tracking at ff_hot together (trim bench at tt and ratio bench at ff_hot, `signoff sim signoff/sram16x8.toml ratio --corner ff_hot`, with 1.8 um units, in copies of the tree):

| Second stage, PMOS/NMOS (um) | Code 0 (mV) | TRIM_OK code | Split at code 3, tt (mV) | split_tracking at ff_hot |
|---|---|---|---|---|
| 6.3/1.575 | 63 | 5 | | |
| 5.04/1.26 | 114 | 4 | 222 | 0.541 |
| 4.41/1.1 | 162 | 2 | 273 | 0.606 |
| 4.3/1.08 | 173 | 2 | 285 | 0.621 |
| 4.2/1.05 | 184 | 2 | 295 | 0.634 |

The buffer keeps the 4.3/1.08 um stage, which leaves code 0 16 mV below the target and split_tracking 0.021 above its limit at ff_hot. Neither margin is wide, and any change to the lead in timing_control or the predecoders moves both, so the stage is sized again after such a change. A 1.075 um NMOS in the layout script put its drain via half a grid step off the contact and LVS failed, so widths whose half is on the 5 nm grid are used.

Larger units do little for tracking at ff_hot. With 3 by 2 um units and the 4.41 um stage the ratio was 0.619 at 434 mV (ratio bench at ff_hot). Its trim curve was not read, but at about 90 mV a code its TRIM_OK code would fall below 2. Twelve cells with 2.2 um units and a 4.2 um stage tracked at 0.681, but RWL with 24 gates rose later, and code 0 read 256 mV, above the 189 mV target, so the die picked code 0.

## Layout of the turned cell

The turned cells are placed with Magic's 90 degree orientation, and the script maps cell points into the column with its own transform, so the vias, labels and straps of each cell are drawn in the column. The first turned column showed seven nwell spacing errors (nwell.2a in KLayout and Magic), because the PMOS generator draws each pull-up's own well 0.13 um past the cell's drawn well, which left notches between neighbouring cells. The column's well strip now covers the pull-ups' wells. With both bitline contacts on one line across the turned cell, BLB jogs 0.6 um in metal1 to its via, and RBL and the VDD bitline run 0.6 um apart in metal2.

## Open points

The typical die now picks code 2, the lowest code of the trim window, and at the five corners the nominal die picks code 2 as well. Five dies with mismatch at tt picked codes from 0 to 2, and the die that picked code 0 (sample 2, 130.2 mV) misses the project's row of 1 to 6 for such dies (`signoff sim signoff/sram16x8.toml trim --corner tt --samples 5 -j 2`). At about 50 mV a code the spread of the dies is about two codes, so the typical die needs code 3. A faster SAE buffer gives that, but then split_tracking misses at ff_hot (see the table above), so the lead itself has to come closer to the path after RWL at every corner, which is a change in timing_control or in RWL's driver. At ff_hot the five dies with mismatch picked codes 0 and 1 and read from 82.3 to 108.7 mV (sample 4 lowest), so the split row of at least 120 mV misses there as well (`signoff sim signoff/sram16x8.toml trim --corner ff_hot --samples 5 -j 2`), against 154.1 mV for the nominal die at code 2. The tree is therefore not ready to merge as it stands: the turned cell, the eight-cell column and the faults hold, but the trim units and the SAE buffer need the lead to be retimed first. The ratio bench's worst split over supply and temperature is now 0.817 at sf_hot (`signoff sim signoff/sram16x8.toml ratio` at the five corners), against the 0.807 from which the trim target of 189 mV was taken, so the target would move to about 187 mV if it were taken again.
