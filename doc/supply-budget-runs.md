| date (UTC) | commit | command | exit | run time | figures |
|---|---|---|---|---|---|
| 2026-12-21 09:56 | 7cb3d57+changes | `python3 -m tilehop.supplybudget --corner slow --out build/budget/slow` | 0 | 2667 s | tie_closed_10mhz_ps = 280.825; tie_closed_100mhz_ps = 25.8502; tie_closed_1ghz_ps = 1.6104; tie_open_10mhz_ps = 246.743; e_10mhz = 1.13813; recipe_check_pct = 0.268735; budget_cpu_s = 2448.36; budget_run_s = 2664.61 |
| 2026-12-21 09:56 | 7cb3d57+changes | `python3 -m tilehop.supplybudget --corner typ --out build/budget/typ` | 0 | 2822 s | tie_closed_10mhz_ps = 50.5493; tie_closed_100mhz_ps = 4.46712; tie_closed_1ghz_ps = 1.3424; tie_open_10mhz_ps = 46.9549; e_10mhz = 1.07655; recipe_check_pct = -6.91809; budget_cpu_s = 2587.93; budget_run_s = 2819.89 |
| 2026-12-21 10:45 | 3bc3445+changes | `python3 -m tilehop.supplybudget --corner typ --out build/budget/typ --steps-check 100` | 0 | 1860 s | tie_fit_ps = 35.6753; tie_direct_ps = 40.1126; tie_fit_vs_50_pct = 5.89786; cpu_s = 1833.28 |
| 2026-12-21 10:43 | 3bc3445+changes | `python3 -m tilehop.supplybudget --corner fast --out build/budget/fast` | 0 | 2681 s | tie_closed_10mhz_ps = 149.135; tie_closed_100mhz_ps = 16.9707; tie_closed_1ghz_ps = 1.69252; tie_open_10mhz_ps = 145.205; e_10mhz = 1.02706; recipe_check_pct = -1.24367; budget_cpu_s = 2645.05; budget_run_s = 2677.61 |
| 2026-12-22 00:24 | 8145337 | `python3 -m tilehop.supplybudget --corner slow --out build/budget/slow` | 0 | 810 s | tie_closed_10mhz_ps = 36.9448; tie_closed_100mhz_ps = 5.99127; tie_closed_1ghz_ps = 2.56713; tie_open_10mhz_ps = 34.8427; e_10mhz = 1.06033; recipe_check_pct = -2.33219; budget_cpu_s = 729.428; budget_run_s = 808.855 |
| 2026-12-22 00:24 | 8145337 | `python3 -m tilehop.supplybudget --corner typ --out build/budget/typ` | 0 | 872 s | tie_closed_10mhz_ps = 27.2524; tie_closed_100mhz_ps = 5.12558; tie_closed_1ghz_ps = 3.11319; tie_open_10mhz_ps = 27.2964; e_10mhz = 0.99839; recipe_check_pct = -5.39401; budget_cpu_s = 794.027; budget_run_s = 870.5 |
| 2026-12-22 00:24 | 8145337 | `python3 -m tilehop.supplybudget --corner fast --out build/budget/fast` | 0 | 990 s | tie_closed_10mhz_ps = 33.7278; tie_closed_100mhz_ps = 4.81048; tie_closed_1ghz_ps = 3.18358; tie_open_10mhz_ps = 32.6016; e_10mhz = 1.03454; recipe_check_pct = -3.32125; budget_cpu_s = 897.955; budget_run_s = 989.092 |
| 2026-12-22 07:23 | 760c316 | `python3 -m tilehop.supplybudget --corner fast --out build/budget/fast` | 1 | 53 s | tie_closed_10mhz_ps missing; tie_closed_100mhz_ps missing; tie_closed_1ghz_ps missing; tie_open_10mhz_ps missing; e_10mhz missing; recipe_check_pct missing; budget_cpu_s missing; budget_run_s missing |
| 2026-12-22 07:23 | 760c316 | `python3 -m tilehop.supplybudget --corner slow --out build/budget/slow` | 0 | 906 s | tie_closed_10mhz_ps = 33.263; tie_closed_100mhz_ps = 5.89905; tie_closed_1ghz_ps = 2.58247; tie_open_10mhz_ps = 32.7367; e_10mhz = 1.01607; recipe_check_pct = -5.038; budget_cpu_s = 905.12; budget_run_s = 905.463 |
| 2026-12-22 07:23 | 760c316 | `python3 -m tilehop.supplybudget --corner typ --out build/budget/typ` | 0 | 1011 s | tie_closed_10mhz_ps = 30.4071; tie_closed_100mhz_ps = 5.20493; tie_closed_1ghz_ps = 3.14711; tie_open_10mhz_ps = 31.9387; e_10mhz = 0.952046; recipe_check_pct = -7.89761; budget_cpu_s = 1009.96; budget_run_s = 1010.29 |
