tilehop design review: second round
===================================

Five cases found by reading the plan and the specification, before any simulation of them. Each entry says
the case in short, whether it held for the plan, what was done, and where it stands. A case that held is kept
as a row of the project's configuration or a test where its part exists, and on the pending list where it
does not yet.

S1. One preset signal cannot both hold the filter and release the counter
--------------------------------------------------------------------------

Held. Band search must keep the PFD reset and vctrl at vpre while the counter runs, so that fb can be counted
against the reference; a single ``pre`` that also holds the counter at load leaves every count at zero, and
releasing it lets the loop pull fb to the reference in any band that can lock.

Fixed in the analog top: the counter's hold is the top's own port ``hold``, wired to the counter's ``pre``
port; ``pre`` drives only the PFD and the filter. The transistor loop run drives the two separately (a short
``pre`` pulse clears the PFD, ``hold`` releases the counter). The band-search logic and a transistor bench
that counts fb with ``pre`` high and ``hold`` low are not built yet and are on the pending list.

S2. Band and trim chosen at start-up do not hold as the tile warms
------------------------------------------------------------------

Held for the plan: a constant-gm current rises with absolute temperature, and it is both the V2I's tail and
the DAC's unit, so the ring's frequency at fixed vctrl and the DAC's gain drift after band search and
calibration. Still open: no temperature slope has been given to the V2I or DAC currents yet, and the bench
that fixes band and trim at one end of the temperature range and reads vctrl and gain error at the other is
not built. Listed as pending.

S3. Calibration reads the ring's lag as gain error
--------------------------------------------------

Held for the plan: a filtered gate in the path from the DAC's current to the starving devices delays the
frequency step by about a nanosecond and biases gain calibration by several percent.

Fixed in the ring: the DAC's current enters the summing diode whose gate drives the NMOS starvers directly
and the PMOS starvers through one mirror; no RC filter sits between the summing node and the starvers (the
filtering sits upstream, on the V2I's tail bias). The measurement of the delay from ld to the ring's frequency
step, its use in the model, and gain and hop rows taken at the trim that calibration reaches are not built
yet and are pending.

S4. ``locked`` rises before calibration hops the output above the requested frequency
-------------------------------------------------------------------------------------

Held for the plan. Not built yet: the logic is pending. The rule for it, written into its pending entry:
the raw lock flag stays internal; the ``locked`` output rises only in the ready state after calibration, and
the logic bench checks that no calibration hop occurs while it is high.

S5. Background trim hunts past the gain limit and steps the running clock
--------------------------------------------------------------------------

Held for the plan. Not built yet: the logic is pending. The rule for it, written into its pending entry:
trim moves only on up and down hops made at the same trim, holds when the evidence is balanced, and changes
only while the DAC code is 0; a long hop sequence in the logic bench checks the gain limit.
