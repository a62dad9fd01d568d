This run is of the band bank with a 100 fF unit capacitor (85 fF before) and the ring deck whose start-up run is
repeated at twice its length for a slow ring. Every other cell is that of the previous run (the multiplying DAC, the
ring's unit mirrors, the bias cell of units and the 11 MHz filter), and the earlier figures are in the git history
of this page.

The lowest band now reaches 3.0 GHz at every case with the bias cell's own ib (block ring_ib). At fast process,
125 C and 0.665 V band 0 at the window's bottom runs 2.83 GHz on ib's 22.9 uA (3.16 GHz with the 85 fF unit) and
2.67 GHz on the ring bench's ideal 20 uA (2.99 GHz before). The V2I still conducts at vctrl 0.20 V there, so the
extra capacitance of band 0, rather than less current, takes the band down. The highest band barely moves (range_high
7.59 GHz at slow process, -40 C and 0.665 V on ib's 17.6 uA, 7.61 before), because the larger switches add little
capacitance while they are off. The bands overlap by 52.8 % or more at every case. The top bands now step by more
than the architecture's 12 % at the window's centre (13.7 % at typ against 11.6 % with 85 fF, and 15.5 % at slow
process, -40 C and 0.665 V, from the ring deck by hand), which that overlap covers many times over.

At slow process, -40 C and 0.665 V band 0 at the window's bottom runs about 1 GHz, too slowly for the ring deck's
2 ns start-up run to show two rising edges. The deck now counts the edges and repeats the start-up run at 4 ns and
then 8 ns where it sees fewer than two, so the figure is read (1.03 GHz on ib's 17.6 uA, 1.13 GHz on 20 uA).

The band that band search picks for 5.5 GHz moves with the larger steps (band 15 at slow and cold, at 0.310 V), and
the ring's gain there with it (11.96 to 14.39 GHz/V over the cases, 11.54 to 14.48 before). The loop's crossover is
9.30 to 13.07 MHz and its phase margin 58.8 to 61.9 deg over the cases (block loop), inside the plan's 7 to 14 MHz
and 55 deg. The random-jitter estimate (block rj) is 2.15 to 2.40 ps at every case.

The bias cell is unchanged and keeps its currents within 0.86 to 1.19 of design at every case (ib 17.2 to 23.8 uA,
ibn 8.6 to 11.9 uA), and the charge pump's current stays 58.6 to 60.1 uA. The DAC is monotonic at every case with
its reference at both ends of the window, with |DNL| at most 0.08 LSB. two_point_nominal is met at every case (0.27
to 0.49 % after the calibration's search, untrimmed -0.4 to +4.4 %). preset_hold and dac_ld_step are met at every
case.

Two checks are not passed, both as in the previous run:

- ss_cold, lf: 100 ns after pre rises vctrl is 5.6 mV from vpre against the working 5 mV. The C1 preset switch Nsb
  has its channel at vpre, lifted by C1's current, so at 0.665 V and -40 C it is about 2 k (signoff/pending,
  crossing-lf-preset). preset_hold (400 ns) is met.
- ff_hot_low, divider: the prescaler does not divide 1.05 times the ring's highest reachable frequency there
  (21.1 GHz with band 15, vctrl at vdd - 0.10 V, the DAC at code 15 and trim 63), so the margin prints -100. The
  multiplying DAC's full scale is about 3.3 times I_r at code 15 and trim 63, which lifts the ring far above the
  channel plan at the top of the window (signoff/pending, crossing-divider).
