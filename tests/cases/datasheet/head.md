# test head

<!-- datasheet:figure blocks.dac_ld_step_ps ps -->

<!-- datasheet:area -->

<!-- datasheet:plot here.png | a plot that exists -->
<!-- datasheet:plot gone.png | a plot not made -->

<!-- datasheet:power -->
