# Corner crossings

The four sign-off corners of the locked limits (tt_27C_1v80, ss_0C_1v70 and ss_105C_1v70
with resistors and capacitors high, ff_105C_1v90 with them low) are tt and the extremes of
the 1.7-1.9 V, 0-105 C range, each with its usual pairing of transistor, resistor and
capacitor corners. They leave out the crossings: fast devices at the low supply or cold,
the transistor corners with the other resistor and capacitor corner, and the skewed
corners, where NMOS and PMOS move apart. Before the corners count as closed, each block's
shortest bench is run once at six crossings:

| crossing | process | VDD | temp | res, cap |
|---|---|---|---|---|
| ff_105C_1v70 | ff | 1.70 V | 105 C | low |
| ff_0C_1v90 | ff | 1.90 V | 0 C | low |
| ss_105C_1v70_rclow | ss | 1.70 V | 105 C | low |
| ff_105C_1v90_rchigh | ff | 1.90 V | 105 C | high |
| sf_0C_1v70 | sf (fast NMOS, slow PMOS) | 1.70 V | 0 C | typical |
| fs_0C_1v70 | fs (slow NMOS, fast PMOS) | 1.70 V | 0 C | typical |

The crossings live in their own configuration, used by hand and never by CI: it includes
the ADC's sign-off configuration unchanged (`include = "signoff/adc.toml"`, which in turn
includes the locked limits; the nested include and the added `[[corner]]` entries were
accepted as written, `signoff validate` clean) and adds only the six corners. Each bench
runs alone, nominal, at one crossing:

    signoff sim signoff/crossings.toml BENCH --corner NAME --samples 0

Run again when a cell, a bench or the pair's layout changes in a way that one of these benches
sees, and before a release. Benches: tgate, preamp, latch, bias, phgen, ladder, core (all
on the schematic, with the floor plan's wire estimates where the bench uses them), and
pairgain and offset on the drawn pair's extracted netlist, with `--schematic` runs of both
beside them. The adc bench (40 minutes a run) and ctrl (logic) were not run; decision,
memory and memory_reset were not in this set.

Run on 2026-12-24, 08:02-08:31 UTC, three runs at a time, on the circuits of commit
9bdd2d6 (the cells were edited during the last runs, in comments only). The extracted
rows use the pair's layout as generated at 08:10 UTC from the layout script then in the
work tree (uncommitted changes; GDS md5 94b65c09); a later GDS (08:30, md5 a66ff9bc) gave
the same offset at tt to the last digit. Limits are the rows of the ADC's configuration
and of the locked limits that each bench's figures feed. With `--samples 0` the offset
bench feeds only sigma rows, which need mismatch samples, so its nominal figure is judged
by hand against the drawn pair's own row, pair_nominal_offset (worse |vos| of the two
slices at most 1.0 mV, from the pair's configuration).

## The sense of sf and fs

One nfet_01v8 and one pfet_01v8, W/L = 1/0.15 um, |Vgs| = |Vds| = 1.8 V, 27 C, operating
point (ngspice-45, the kit's combined library, one section each; 2026-12-24):

| section | NMOS Idsat | vs tt | PMOS Idsat | vs tt |
|---|---|---|---|---|
| tt | 475.6 uA | | 183.3 uA | |
| sf | 513.8 uA | +8.0% | 158.9 uA | -13.3% |
| fs | 437.6 uA | -8.0% | 207.2 uA | +13.0% |
| ss | 410.1 uA | -13.8% | 157.3 uA | -14.2% |
| ff | 553.4 uA | +16.4% | 187.3 uA | +2.2% |

The earlier check stands: the kit's sf is the slow-PMOS corner (fast NMOS) and fs the
slow-NMOS corner (fast PMOS). Its ff PMOS is barely faster than tt at this size.

## Results

Figures as the runs printed them, to 4 significant digits. All runs are nominal (no
mismatch). Extracted: the pair's netlist from its layout; schematic: the cells' netlists.

| bench | crossing | figure(s) | limit | met or missed | run |
|---|---|---|---|---|---|
| tgate | ff_105C_1v70 | ron_max_kohm 0.6904; tau_gate_ns 0.3249 | ≤ 1.5 kohm; ≤ 0.4 ns | met | `signoff sim signoff/crossings.toml tgate --corner ff_105C_1v70 --samples 0`, 2026-12-24 08:02 UTC |
| tgate | ff_0C_1v90 | ron_max_kohm 0.3232; tau_gate_ns 0.2318 | ≤ 1.5 kohm; ≤ 0.4 ns | met | `signoff sim signoff/crossings.toml tgate --corner ff_0C_1v90 --samples 0`, 2026-12-24 08:02 UTC |
| tgate | ss_105C_1v70_rclow | ron_max_kohm 1.035; tau_gate_ns 0.4473 | ≤ 1.5 kohm; ≤ 0.4 ns | missed (tau_gate_ns) | `signoff sim signoff/crossings.toml tgate --corner ss_105C_1v70_rclow --samples 0`, 2026-12-24 08:02 UTC |
| tgate | ff_105C_1v90_rchigh | ron_max_kohm 0.3732; tau_gate_ns 0.2684 | ≤ 1.5 kohm; ≤ 0.4 ns | met | `signoff sim signoff/crossings.toml tgate --corner ff_105C_1v90_rchigh --samples 0`, 2026-12-24 08:02 UTC |
| tgate | sf_0C_1v70 | ron_max_kohm 1.028; tau_gate_ns 0.4579 | ≤ 1.5 kohm; ≤ 0.4 ns | missed (tau_gate_ns) | `signoff sim signoff/crossings.toml tgate --corner sf_0C_1v70 --samples 0`, 2026-12-24 08:02 UTC |
| tgate | fs_0C_1v70 | ron_max_kohm 0.8051; tau_gate_ns 0.3286 | ≤ 1.5 kohm; ≤ 0.4 ns | met | `signoff sim signoff/crossings.toml tgate --corner fs_0C_1v70 --samples 0`, 2026-12-24 08:02 UTC |
| preamp | ff_105C_1v70 | akk2 5.698 | ≥ 7 | missed | `signoff sim signoff/crossings.toml preamp --corner ff_105C_1v70 --samples 0`, 2026-12-24 08:02 UTC |
| preamp | ff_0C_1v90 | akk2 6.900 | ≥ 7 | missed | `signoff sim signoff/crossings.toml preamp --corner ff_0C_1v90 --samples 0`, 2026-12-24 08:02 UTC |
| preamp | ss_105C_1v70_rclow | akk2 6.064 | ≥ 7 | missed | `signoff sim signoff/crossings.toml preamp --corner ss_105C_1v70_rclow --samples 0`, 2026-12-24 08:02 UTC |
| preamp | ff_105C_1v90_rchigh | akk2 7.736 | ≥ 7 | met | `signoff sim signoff/crossings.toml preamp --corner ff_105C_1v90_rchigh --samples 0`, 2026-12-24 08:02 UTC |
| preamp | sf_0C_1v70 | akk2 7.990 | ≥ 7 | met | `signoff sim signoff/crossings.toml preamp --corner sf_0C_1v70 --samples 0`, 2026-12-24 08:03 UTC |
| preamp | fs_0C_1v70 | akk2 8.374 | ≥ 7 | met | `signoff sim signoff/crossings.toml preamp --corner fs_0C_1v70 --samples 0`, 2026-12-24 08:03 UTC |
| latch | ff_105C_1v70 | tdec_8mv_ns 0.7582 | ≤ 1.2 ns | met | `signoff sim signoff/crossings.toml latch --corner ff_105C_1v70 --samples 0`, 2026-12-24 08:03 UTC |
| latch | ff_0C_1v90 | tdec_8mv_ns 0.6080 | ≤ 1.2 ns | met | `signoff sim signoff/crossings.toml latch --corner ff_0C_1v90 --samples 0`, 2026-12-24 08:03 UTC |
| latch | ss_105C_1v70_rclow | tdec_8mv_ns 0.9984 | ≤ 1.2 ns | met | `signoff sim signoff/crossings.toml latch --corner ss_105C_1v70_rclow --samples 0`, 2026-12-24 08:03 UTC |
| latch | ff_105C_1v90_rchigh | tdec_8mv_ns 0.6169 | ≤ 1.2 ns | met | `signoff sim signoff/crossings.toml latch --corner ff_105C_1v90_rchigh --samples 0`, 2026-12-24 08:04 UTC |
| latch | sf_0C_1v70 | tdec_8mv_ns 0.9075 | ≤ 1.2 ns | met | `signoff sim signoff/crossings.toml latch --corner sf_0C_1v70 --samples 0`, 2026-12-24 08:04 UTC |
| latch | fs_0C_1v70 | tdec_8mv_ns 0.8416 | ≤ 1.2 ns | met | `signoff sim signoff/crossings.toml latch --corner fs_0C_1v70 --samples 0`, 2026-12-24 08:04 UTC |
| bias | ff_105C_1v70 | tail_vds_margin_mv 78.62 | ≥ 50 mV | met | `signoff sim signoff/crossings.toml bias --corner ff_105C_1v70 --samples 0`, 2026-12-24 08:04 UTC |
| bias | ff_0C_1v90 | tail_vds_margin_mv 72.25 | ≥ 50 mV | met | `signoff sim signoff/crossings.toml bias --corner ff_0C_1v90 --samples 0`, 2026-12-24 08:04 UTC |
| bias | ss_105C_1v70_rclow | tail_vds_margin_mv 79.56 | ≥ 50 mV | met | `signoff sim signoff/crossings.toml bias --corner ss_105C_1v70_rclow --samples 0`, 2026-12-24 08:04 UTC |
| bias | ff_105C_1v90_rchigh | tail_vds_margin_mv 81.28 | ≥ 50 mV | met | `signoff sim signoff/crossings.toml bias --corner ff_105C_1v90_rchigh --samples 0`, 2026-12-24 08:04 UTC |
| bias | sf_0C_1v70 | tail_vds_margin_mv 69.46 | ≥ 50 mV | met | `signoff sim signoff/crossings.toml bias --corner sf_0C_1v70 --samples 0`, 2026-12-24 08:04 UTC |
| bias | fs_0C_1v70 | tail_vds_margin_mv 76.25 | ≥ 50 mV | met | `signoff sim signoff/crossings.toml bias --corner fs_0C_1v70 --samples 0`, 2026-12-24 08:04 UTC |
| phgen | ff_105C_1v70 | gap_min_ps 148.1; tap_ns 5.131; oos_ns 2.654; amp_ns 3.132; slack_ns 1.003; park_oos_ns 4.572; park_vector_errors 0; store_ns 2.214 | ≥ 100 ps; ≥ 4.5 ns; ≥ 2 ns; ≥ 1.5 ns; ≥ 0 ns; ≥ 2.5 ns; ≤ 0; ≥ 1.5 ns | met | `signoff sim signoff/crossings.toml phgen --corner ff_105C_1v70 --samples 0`, 2026-12-24 08:08 UTC |
| phgen | ff_0C_1v90 | gap_min_ps 136.4; tap_ns 5.089; oos_ns 2.611; amp_ns 3.256; slack_ns 1.078; park_oos_ns 3.901; park_vector_errors 0; store_ns 2.268 | ≥ 100 ps; ≥ 4.5 ns; ≥ 2 ns; ≥ 1.5 ns; ≥ 0 ns; ≥ 2.5 ns; ≤ 0; ≥ 1.5 ns | met | `signoff sim signoff/crossings.toml phgen --corner ff_0C_1v90 --samples 0`, 2026-12-24 08:12 UTC |
| phgen | ss_105C_1v70_rclow | gap_min_ps 213.5; tap_ns 5.167; oos_ns 2.705; amp_ns 2.892; slack_ns 0.8226; park_oos_ns 5.195; park_vector_errors 0; store_ns 2.097 | ≥ 100 ps; ≥ 4.5 ns; ≥ 2 ns; ≥ 1.5 ns; ≥ 0 ns; ≥ 2.5 ns; ≤ 0; ≥ 1.5 ns | met | `signoff sim signoff/crossings.toml phgen --corner ss_105C_1v70_rclow --samples 0`, 2026-12-24 08:15 UTC |
| phgen | ff_105C_1v90_rchigh | gap_min_ps 117.7; tap_ns 5.116; oos_ns 2.629; amp_ns 3.225; slack_ns 1.065; park_oos_ns 6.384; park_vector_errors 0; store_ns 2.260 | ≥ 100 ps; ≥ 4.5 ns; ≥ 2 ns; ≥ 1.5 ns; ≥ 0 ns; ≥ 2.5 ns; ≤ 0; ≥ 1.5 ns | met | `signoff sim signoff/crossings.toml phgen --corner ff_105C_1v90_rchigh --samples 0`, 2026-12-24 08:19 UTC |
| phgen | sf_0C_1v70 | gap_min_ps 243.9; tap_ns 5.117; oos_ns 2.670; amp_ns 2.994; slack_ns 0.8915; park_oos_ns 4.912; park_vector_errors 0; store_ns 2.123 | ≥ 100 ps; ≥ 4.5 ns; ≥ 2 ns; ≥ 1.5 ns; ≥ 0 ns; ≥ 2.5 ns; ≤ 0; ≥ 1.5 ns | met | `signoff sim signoff/crossings.toml phgen --corner sf_0C_1v70 --samples 0`, 2026-12-24 08:22 UTC |
| phgen | fs_0C_1v70 | gap_min_ps 161.2; tap_ns 5.150; oos_ns 2.690; amp_ns 3.047; slack_ns 0.9533; park_oos_ns 6.408; park_vector_errors 0; store_ns 2.183 | ≥ 100 ps; ≥ 4.5 ns; ≥ 2 ns; ≥ 1.5 ns; ≥ 0 ns; ≥ 2.5 ns; ≤ 0; ≥ 1.5 ns | met | `signoff sim signoff/crossings.toml phgen --corner fs_0C_1v70 --samples 0`, 2026-12-24 08:25 UTC |
| ladder | ff_105C_1v70 | tap_err_mv 0.04480 | ≤ 0.1 mV | met | `signoff sim signoff/crossings.toml ladder --corner ff_105C_1v70 --samples 0`, 2026-12-24 08:09 UTC |
| ladder | ff_0C_1v90 | tap_err_mv 0.04330 | ≤ 0.1 mV | met | `signoff sim signoff/crossings.toml ladder --corner ff_0C_1v90 --samples 0`, 2026-12-24 08:09 UTC |
| ladder | ss_105C_1v70_rclow | tap_err_mv 0.1061 | ≤ 0.1 mV | missed | `signoff sim signoff/crossings.toml ladder --corner ss_105C_1v70_rclow --samples 0`, 2026-12-24 08:09 UTC |
| ladder | ff_105C_1v90_rchigh | tap_err_mv 0.1458 | ≤ 0.1 mV | missed | `signoff sim signoff/crossings.toml ladder --corner ff_105C_1v90_rchigh --samples 0`, 2026-12-24 08:10 UTC |
| ladder | sf_0C_1v70 | tap_err_mv 0.09130 | ≤ 0.1 mV | met | `signoff sim signoff/crossings.toml ladder --corner sf_0C_1v70 --samples 0`, 2026-12-24 08:10 UTC |
| ladder | fs_0C_1v70 | tap_err_mv 0.1286 | ≤ 0.1 mV | missed | `signoff sim signoff/crossings.toml ladder --corner fs_0C_1v70 --samples 0`, 2026-12-24 08:11 UTC |
| core | ff_105C_1v70 | threshold_error_mv 0.2893; vin_error_mv 0.08345 | ≤ 2 mV; ≤ 0.5 mV | met | `signoff sim signoff/crossings.toml core --corner ff_105C_1v70 --samples 0`, 2026-12-24 08:03 UTC |
| core | ff_0C_1v90 | threshold_error_mv 0.2967; vin_error_mv 0.06237 | ≤ 2 mV; ≤ 0.5 mV | met | `signoff sim signoff/crossings.toml core --corner ff_0C_1v90 --samples 0`, 2026-12-24 08:04 UTC |
| core | ss_105C_1v70_rclow | threshold_error_mv 0.1984; vin_error_mv 0.1512 | ≤ 2 mV; ≤ 0.5 mV | met | `signoff sim signoff/crossings.toml core --corner ss_105C_1v70_rclow --samples 0`, 2026-12-24 08:05 UTC |
| core | ff_105C_1v90_rchigh | threshold_error_mv 0.2513; vin_error_mv 0.1559 | ≤ 2 mV; ≤ 0.5 mV | met | `signoff sim signoff/crossings.toml core --corner ff_105C_1v90_rchigh --samples 0`, 2026-12-24 08:06 UTC |
| core | sf_0C_1v70 | threshold_error_mv 0.3067; vin_error_mv 0.1140 | ≤ 2 mV; ≤ 0.5 mV | met | `signoff sim signoff/crossings.toml core --corner sf_0C_1v70 --samples 0`, 2026-12-24 08:07 UTC |
| core | fs_0C_1v70 | threshold_error_mv 0.1963; vin_error_mv 0.1619 | ≤ 2 mV; ≤ 0.5 mV | met | `signoff sim signoff/crossings.toml core --corner fs_0C_1v70 --samples 0`, 2026-12-24 08:08 UTC |
| pairgain (extracted) | ff_105C_1v70 | akk2 5.320; akk2_b 5.320 | ≥ 7; ≥ 7 | missed (akk2, akk2_b) | `signoff sim signoff/crossings.toml pairgain --corner ff_105C_1v70 --samples 0`, 2026-12-24 08:25 UTC |
| pairgain (extracted) | ff_0C_1v90 | akk2 6.233; akk2_b 6.238 | ≥ 7; ≥ 7 | missed (akk2, akk2_b) | `signoff sim signoff/crossings.toml pairgain --corner ff_0C_1v90 --samples 0`, 2026-12-24 08:25 UTC |
| pairgain (extracted) | ss_105C_1v70_rclow | akk2 5.616; akk2_b 5.619 | ≥ 7; ≥ 7 | missed (akk2, akk2_b) | `signoff sim signoff/crossings.toml pairgain --corner ss_105C_1v70_rclow --samples 0`, 2026-12-24 08:26 UTC |
| pairgain (extracted) | ff_105C_1v90_rchigh | akk2 6.943; akk2_b 6.944 | ≥ 7; ≥ 7 | missed (akk2, akk2_b) | `signoff sim signoff/crossings.toml pairgain --corner ff_105C_1v90_rchigh --samples 0`, 2026-12-24 08:26 UTC |
| pairgain (extracted) | sf_0C_1v70 | akk2 7.163; akk2_b 7.162 | ≥ 7; ≥ 7 | met | `signoff sim signoff/crossings.toml pairgain --corner sf_0C_1v70 --samples 0`, 2026-12-24 08:26 UTC |
| pairgain (extracted) | fs_0C_1v70 | akk2 7.150; akk2_b 7.152 | ≥ 7; ≥ 7 | met | `signoff sim signoff/crossings.toml pairgain --corner fs_0C_1v70 --samples 0`, 2026-12-24 08:26 UTC |
| offset (extracted) | ff_105C_1v70 | vos_mv -3.535, vos_b_mv -3.809, vos_worst_mv 3.809 | vos_worst_mv ≤ 1.0 mV | missed | `signoff sim signoff/crossings.toml offset --corner ff_105C_1v70 --samples 0`, 2026-12-24 08:21 UTC |
| offset (extracted) | ff_0C_1v90 | vos_mv -2.637, vos_b_mv -2.910, vos_worst_mv 2.910 | vos_worst_mv ≤ 1.0 mV | missed | `signoff sim signoff/crossings.toml offset --corner ff_0C_1v90 --samples 0`, 2026-12-24 08:22 UTC |
| offset (extracted) | ss_105C_1v70_rclow | vos_mv 4.082, vos_b_mv 3.809, vos_worst_mv 4.082 | vos_worst_mv ≤ 1.0 mV | missed | `signoff sim signoff/crossings.toml offset --corner ss_105C_1v70_rclow --samples 0`, 2026-12-24 08:23 UTC |
| offset (extracted) | ff_105C_1v90_rchigh | vos_mv -3.066, vos_b_mv -3.574, vos_worst_mv 3.574 | vos_worst_mv ≤ 1.0 mV | missed | `signoff sim signoff/crossings.toml offset --corner ff_105C_1v90_rchigh --samples 0`, 2026-12-24 08:23 UTC |
| offset (extracted) | sf_0C_1v70 | vos_mv 13.70, vos_b_mv -4.629, vos_worst_mv 13.70 | vos_worst_mv ≤ 1.0 mV | missed | `signoff sim signoff/crossings.toml offset --corner sf_0C_1v70 --samples 0`, 2026-12-24 08:24 UTC |
| offset (extracted) | fs_0C_1v70 | vos_mv -2.481, vos_b_mv -2.715, vos_worst_mv 2.715 | vos_worst_mv ≤ 1.0 mV | missed | `signoff sim signoff/crossings.toml offset --corner fs_0C_1v70 --samples 0`, 2026-12-24 08:24 UTC |
| offset (schematic) | ff_105C_1v70 | vos_mv -0.05859, vos_b_mv -0.3320, vos_worst_mv 0.3320 | vos_worst_mv ≤ 1.0 mV | met | `signoff sim signoff/crossings.toml offset --corner ff_105C_1v70 --samples 0 --schematic`, 2026-12-24 08:13 UTC |
| offset (schematic) | ff_0C_1v90 | vos_mv -0.01953, vos_b_mv -0.2930, vos_worst_mv 0.2930 | vos_worst_mv ≤ 1.0 mV | met | `signoff sim signoff/crossings.toml offset --corner ff_0C_1v90 --samples 0 --schematic`, 2026-12-24 08:13 UTC |
| offset (schematic) | ss_105C_1v70_rclow | vos_mv -0.09766, vos_b_mv -0.3711, vos_worst_mv 0.3711 | vos_worst_mv ≤ 1.0 mV | met | `signoff sim signoff/crossings.toml offset --corner ss_105C_1v70_rclow --samples 0 --schematic`, 2026-12-24 08:13 UTC |
| offset (schematic) | ff_105C_1v90_rchigh | vos_mv -0.09766, vos_b_mv -0.2930, vos_worst_mv 0.2930 | vos_worst_mv ≤ 1.0 mV | met | `signoff sim signoff/crossings.toml offset --corner ff_105C_1v90_rchigh --samples 0 --schematic`, 2026-12-24 08:14 UTC |
| offset (schematic) | sf_0C_1v70 | vos_mv 0.01953, vos_b_mv -0.2539, vos_worst_mv 0.2539 | vos_worst_mv ≤ 1.0 mV | met | `signoff sim signoff/crossings.toml offset --corner sf_0C_1v70 --samples 0 --schematic`, 2026-12-24 08:14 UTC |
| offset (schematic) | fs_0C_1v70 | vos_mv -0.1758, vos_b_mv -0.4102, vos_worst_mv 0.4102 | vos_worst_mv ≤ 1.0 mV | met | `signoff sim signoff/crossings.toml offset --corner fs_0C_1v70 --samples 0 --schematic`, 2026-12-24 08:14 UTC |
| pairgain (schematic) | ff_105C_1v70 | akk2 5.575; akk2_b 5.575 | ≥ 7; ≥ 7 | missed (akk2, akk2_b) | `signoff sim signoff/crossings.toml pairgain --corner ff_105C_1v70 --samples 0 --schematic`, 2026-12-24 08:30 UTC |
| pairgain (schematic) | ff_0C_1v90 | akk2 6.864; akk2_b 6.864 | ≥ 7; ≥ 7 | missed (akk2, akk2_b) | `signoff sim signoff/crossings.toml pairgain --corner ff_0C_1v90 --samples 0 --schematic`, 2026-12-24 08:30 UTC |
| pairgain (schematic) | ss_105C_1v70_rclow | akk2 5.981; akk2_b 5.981 | ≥ 7; ≥ 7 | missed (akk2, akk2_b) | `signoff sim signoff/crossings.toml pairgain --corner ss_105C_1v70_rclow --samples 0 --schematic`, 2026-12-24 08:30 UTC |
| pairgain (schematic) | ff_105C_1v90_rchigh | akk2 7.408; akk2_b 7.403 | ≥ 7; ≥ 7 | met | `signoff sim signoff/crossings.toml pairgain --corner ff_105C_1v90_rchigh --samples 0 --schematic`, 2026-12-24 08:30 UTC |
| pairgain (schematic) | sf_0C_1v70 | akk2 7.893; akk2_b 7.892 | ≥ 7; ≥ 7 | met | `signoff sim signoff/crossings.toml pairgain --corner sf_0C_1v70 --samples 0 --schematic`, 2026-12-24 08:31 UTC |
| pairgain (schematic) | fs_0C_1v70 | akk2 8.200; akk2_b 8.199 | ≥ 7; ≥ 7 | met | `signoff sim signoff/crossings.toml pairgain --corner fs_0C_1v70 --samples 0 --schematic`, 2026-12-24 08:31 UTC |

For comparison, the same command at the sign-off corners, the same day (08:13 and 08:25-08:32
UTC): gate_loop_tau 0.3459 / 0.4940 / 0.4533 / 0.2624 ns and preamp akk2 8.196 / 9.586 /
7.212 / 6.084 at tt_27C_1v80 / ss_0C_1v70 / ss_105C_1v70 / ff_105C_1v90; tail headroom
73.56 mV or more at all four; extracted pairgain akk2 7.175 at tt and 5.703 at ff_105C_1v90;
extracted offset vos_worst_mv 2.402 at tt (vos_mv -2.168).

## What missed, and the likely cause

- gate_loop_tau at ss_105C_1v70_rclow (0.4473 ns) and sf_0C_1v70 (0.4579 ns): slow PMOS in
  both; S_cm is PMOS-only and passes 1.1 V with |Vgs| of 0.6 V at 1.70 V (ron_p 1.047 and
  1.096 kohm). Not crossing-specific: ss_0C_1v70 and ss_105C_1v70 miss too.
- loop_gain (preamp akk2) at ff_105C_1v70 (5.698), ff_0C_1v90 (6.900), ss_105C_1v70_rclow
  (6.064): it follows resistors and capacitors low, not the transistors (ss with them low
  misses, ff with them high meets at 7.736): low res_high_po loads cut A (8.60 at
  ff_105C_1v70 against 10.08 at ff_105C_1v90_rchigh) and low MIM cut k (0.81 against 0.91).
  ff_105C_1v90, a sign-off corner, misses as well (6.084).
- loop_gain_pair, loop_gain_pair_b (pairgain, schematic) at the same three crossings
  (5.575, 6.864, 5.981): the same loss of A and k as the preamp bench, in place.
- loop_gain_pair, loop_gain_pair_b (pairgain, extracted) at those three (5.320, 6.233, 5.616)
  and at ff_105C_1v90_rchigh (6.943): as above, and 4.6-12.8% below the schematic at every
  crossing for the layout's wiring, which takes ff_105C_1v90_rchigh under 7 (7.408 on the
  schematic).
- tap_settling (ladder) at ss_105C_1v70_rclow (0.1061 mV), ff_105C_1v90_rchigh (0.1458 mV),
  fs_0C_1v70 (0.1286 mV): the known open item (the kick through Cin- settles in the ladder);
  high res_high_po slows the ladder (0.1458 against 0.0606 mV at ff_105C_1v90); the fs miss
  is not broken down (sf at the same supply and temperature meets, 0.0913 mV).
- pair_nominal_offset (offset, extracted) at all six crossings (2.715 to 4.082 mV) and at tt
  (2.402 mV): a systematic offset of the drawn pair's first-cut layout, since the schematic
  gives 0.41 mV or less at every crossing; at sf_0C_1v70 slice A alone reaches 13.70 mV
  (slice B -4.629 mV; the same in two runs on two GDS versions), likely an asymmetry on
  slice A's gates that the slow PMOS of S_cm leaves unsettled (gate_loop_tau misses there).

Nothing crashed: every run printed its figures (exit 1 only where a row missed). The first
extracted offset run at ff_105C_1v70 (08:02, on the GDS of 08:01, md5 e703e3b8) gave
-17.01 / -19.03 mV; the layout was regenerated by its owner during the runs, and all six
extracted offset rows above are the re-run of 08:21-08:25 on one GDS.
