# Gain error over the channel plan: full form

Row gain_error_pairs measures the 4.5/5.0 GHz pair of every mismatch seed and composes the 3.0/3.5 and 5.5/6.0 GHz
pairs from it. `make gain-pairs` measures every pair of every seed in the band that the logic's search picks for it
(band search, ring, lock and DAC runs in that band) and prints the composed form beside it, so that the composition
can be checked against the runs it stands for. The figures come from the schematic (transistors, 15 mV per device,
seeds 1 to 8).

The full form's figures carry the prefix `full_` and the composed form's `composed_`. The gap figures are the
largest differences between the two over seeds and pairs: trim codes, untrimmed error and error after trim (in % of
the 500 MHz step).

| date (UTC) | commit | command | exit | run time | figures |
|---|---|---|---|---|---|
| 2026-12-23 23:55 | 8c4fd27 | `python3 -m tilehop.mismatch --full-pairs --corner fast --out build/gain-pairs/fast` | 0 | 2289 s | full_pairs_measured = 18; full_err_pairs_pct = 1.45384; composed_err_pairs_pct = 1.62653; full_raw_3p0_min_pct = 26.3331; full_raw_3p0_max_pct = 52.6387; full_raw_5p5_min_pct = 2.94241; full_raw_5p5_max_pct = 86.2978; full_trim_spare_top = 20; composed_trim_spare_top = 20; full_trim_spare_bottom = 0; composed_trim_spare_bottom = 0; gap_trim_codes = 9; gap_raw_pct = 16.2472; gap_after_pct = 1.82373; full_cal_fail_pairs = 1; composed_cal_fail_pairs = 1; pairs_full_run_s = 2287.54 |
| 2026-12-24 01:16 | f2e36c5 | `python3 -m tilehop.mismatch --full-pairs --corner typ --out build/gain-pairs/typ` | 0 | 2351 s | full_pairs_measured = 16; full_err_pairs_pct = 1.06925; composed_err_pairs_pct = 1.06925; full_raw_3p0_min_pct missing; full_raw_3p0_max_pct missing; full_raw_5p5_min_pct = 6.48471; full_raw_5p5_max_pct = 70.6843; full_trim_spare_top = 21; composed_trim_spare_top = 21; full_trim_spare_bottom = 4; composed_trim_spare_bottom = 3; gap_trim_codes = 2; gap_raw_pct = 7.08429; gap_after_pct = 1.51745; full_cal_fail_pairs = 0; composed_cal_fail_pairs = 0; pairs_full_run_s = 2349.66 |
| 2026-12-24 01:47 | 6258d04 | `python3 -m tilehop.mismatch --full-pairs --corner fast --out build/gain-pairs/fast` | 0 | 1344 s | full_pairs_measured = 16; full_err_pairs_pct = 1.31002; composed_err_pairs_pct = 1.10586; full_raw_3p0_min_pct missing; full_raw_3p0_max_pct missing; full_raw_5p5_min_pct = -1.17455; full_raw_5p5_max_pct = 81.9894; full_trim_spare_top = 14; composed_trim_spare_top = 14; full_trim_spare_bottom = 0; composed_trim_spare_bottom = 0; gap_trim_codes = 1; gap_raw_pct = 2.71834; gap_after_pct = 1.9578; full_cal_fail_pairs = 0; composed_cal_fail_pairs = 1; pairs_full_run_s = 1342.47 |
