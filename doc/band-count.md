# tilehop: the band count on the transistor top (second design review, case S1)

Band search counts fb over four reference cycles with pre high (the filter and the PFD held at vpre) and the counter
released by its own hold port. `make band-count` runs that count on the whole analog top on transistors
(`benches/band_count.sp`, P = 6, DAC code 0, mid trim, the band of the 5.5/6.0 GHz pair) at each corner: the whole
rising edges of fb in the window (band_count), the output's cycles over N in the same window (band_count_out), the
count the ring bench predicts at the run's vpre (band_count_expected), and vctrl's largest distance from vpre
(band_vctrl_dist_mv). It is no row's figure; it ran inside the loop bench until the sign-off's time (75 minutes on 8
cores) needed its 14 minutes of one core a corner, and now runs outside CI. Figures are schematic.

The last figures from inside the sign-off (loop bench, CI run of commit f277226, 2026-12-21): band_count 7 at every
corner; band_count_out 7.18 / 7.50 / 7.09 against band_count_expected 7.19 / 7.13 / 7.57 (typ / slow / fast);
vctrl within 0.020 / 0.022 / 0.024 mV of vpre.

Each run of `make band-count`, failures too, is appended below by `tilehop/sim/record.py` (generated lines).

| date (UTC) | commit | command | exit | run time | figures |
|---|---|---|---|---|---|
| 2026-12-21 13:41 | 355f3f1 | `python3 -m tilehop.blocks --band-count --corner slow --out build/band-count/slow` | 0 | 609 s | band = 14; band_count = 7; band_count_out = 7.49991; band_count_expected = 7.12555; band_vctrl_dist_mv = 0.0222162; band_vpre_v = 0.332799; band_count_run_s = 575.525 |
| 2026-12-21 13:41 | 355f3f1 | `python3 -m tilehop.blocks --band-count --corner typ --out build/band-count/typ` | 0 | 805 s | band = 11; band_count = 7; band_count_out = 7.18254; band_count_expected = 7.19317; band_vctrl_dist_mv = 0.0206831; band_vpre_v = 0.351669; band_count_run_s = 760.131 |
| 2026-12-21 13:41 | 355f3f1 | `python3 -m tilehop.blocks --band-count --corner fast --out build/band-count/fast` | 0 | 854 s | band = 9; band_count = 7; band_count_out = 7.0905; band_count_expected = 7.57641; band_vctrl_dist_mv = 0.0211511; band_vpre_v = 0.369954; band_count_run_s = 809.342 |
