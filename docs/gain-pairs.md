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
