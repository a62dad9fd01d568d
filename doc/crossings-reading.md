Every block works at every case, and every check passes except two, listed at the end. The working tree's changes
beside commit cb17224 were to documents and row texts only (committed as 162e675). Every figure equals that of the
runs of 2026-12-24 05:53 to 06:40 UTC on commit 062457f to the printed digit, except the divider's, whose prescaler
has its two clock pmos on rvt since (design review L35).

The lowest band reaches 3.0 GHz at every case with the bias cell's own ib (block ring_ib). At fast process, 125 C
and 0.665 V band 0 at the window's bottom runs 2.83 GHz on ib's 22.9 uA and 2.68 GHz on the ring bench's ideal
20 uA, because the extra capacitance of band 0 takes the band down while the V2I still conducts at vctrl 0.20 V. The
highest band reaches 7.60 GHz at slow process, -40 C and 0.665 V on ib's 17.6 uA. The bands overlap by 52.6 % or
more. The top bands step by more than the architecture's 12 % at the window's centre (13.7 % at typ and up to
15.5 % at slow process, -40 C and 0.665 V, from a ring deck run), which that overlap covers (pending, band-step).
At slow process, -40 C and 0.665 V band 0 at the window's bottom runs about 1 GHz, so the ring deck repeats its
start-up run at 4 ns and then 8 ns until it sees two rising edges.

The prescaler divides every channel, 1.05 times the ring's highest reachable frequency (the highest 19.06 GHz, at
fast process, 125 C and 0.665 V with the DAC at full scale) and 0.95 times band 0's lowest frequency on the bias cell's
ib (down to 0.98 GHz, at slow process and -40 C) at every case; at fast process, 125 C and 0.665 V, where its held
nodes leak most, that is 2.69 GHz against band 0's 2.83 GHz.

The band that band search picks for 5.5 GHz moves over the cases (band 15 at slow and cold, at 0.310 V), and the
ring's gain there with it (11.95 to 14.39 GHz/V). The loop's crossover is 9.30 to 13.07 MHz and its phase margin
58.8 to 61.9 deg (block loop, model), inside the architecture's 7 to 14 MHz and 55 deg. The random-jitter estimate
(block rj, from the ISF and .noise) is 2.14 to 2.39 ps, and every pair hops within 63.5 to 99.0 ns (block hops,
model).

The bias cell keeps its currents within 0.86 to 1.19 of design (ib 17.2 to 23.8 uA, ibn 8.6 to 11.9 uA), and the
charge pump's current stays within 58.6 to 60.1 uA. The DAC is monotonic with its reference at both ends of the
window, and two_point_nominal is met (0.03 to 0.68 % at the trim of least hop evidence near the calibration's successive
approximation, untrimmed -2.8 to +3.5 %).
preset_hold and dac_ld_step are met.

Two checks are not passed:

- ss_cold, lf: 100 ns after pre rises vctrl is 5.63 mV from vpre against the working 5 mV. The C1 preset switch Nsb
  has its channel at vpre, lifted by C1's current, so at 0.665 V and -40 C it is about 2 kohm. preset_hold (400 ns)
  is met (pending, crossing-lf-preset).
- every case, dac: the largest code step over codes 0 to 15 at mid trim is 0.65 to 0.67 LSB from the mean step,
  against the working half LSB, because the degenerated DAC diode compresses the top codes. The hops use codes 0 to
  3 (pending, dac-top-codes).
