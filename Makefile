# tilehop: the project's commands. `make setup loop` sets up and runs the main job (the loop bench at typical);
# `make test` runs the tests and the whole sign-off, as CI does.
PY      ?= python3
CORNER  ?= typ
CONFIG  := signoff/tilehop.toml

.PHONY: setup loop blocks model logic params loop-full wire2 wire2-transistor wire2-doc band-count gain-pairs datasheet flow supply-budget supply-budget-doc supply-split beta area divider crossings tables plots cpu-table \
	test pytest \
	signoff pending

setup:
	$(PY) -m pip install --quiet --no-cache-dir -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff (the sign-off command) is missing"; exit 1; }

# The main job at one corner: first the model bench (its block parameters in both wire views, every pair's hop and
# the doubled-wire view's hop and lock: a first answer within minutes), then the loop bench (settling, frequency-step, band-count and transistor
# runs, the model against them). Each run is said as it starts and ends. The sign-off itself is `make test`.
loop:
	$(PY) -m tilehop.bench.model --corner $(CORNER) --out build/main/model-$(CORNER)
	$(PY) -m tilehop.bench.blocks --loop --corner $(CORNER) --out build/main/loop-$(CORNER)

# The block bench at one corner, through the sign-off command.
blocks:
	signoff sim $(CONFIG) blocks --corner $(CORNER)

# The model bench at one corner, through the sign-off command.
model:
	signoff sim $(CONFIG) model --corner $(CORNER)

# The control logic's bench (cocotb around the model, and the reset test).
logic:
	$(PY) -m tilehop.bench.logic --out build/main/logic

# The model's parameters for the logic's bench, at every corner (tests/cases/model_params_*.json).
params:
	for c in typ slow fast; do $(PY) -m tilehop.bench.params --corner $$c --out build/params-$$c || exit 1; done

# The whole transistor loop from a preset phase error at CORNER, outside CI (about three hours of one core): its lock
# and its phase-step response against the model's and the settling form's; each run, failures too, is appended to
# doc/loop-full.md with date and commit.
FULL_KEEP := full_lock_ppm,full_e0_ps,full_vs_model_pct,full_vs_settle_pct,settle_full_e0_ps,settle_full_lock_ppm,full_start_phd0,full_run_s
loop-full:
	$(PY) -m tilehop.sim.record --log doc/loop-full.md --keep $(FULL_KEEP) --out build/loop-full/$(CORNER).out -- \
	  $(PY) -m tilehop.bench.blocks --loop-full --corner $(CORNER) --out build/loop-full/$(CORNER)

# The doubled-wire view (ring and prescaler at 0.30 fF of wire) at one corner, by hand: bench wire2's runs.
wire2:
	$(PY) -m tilehop.bench.blocks --wire2 --corner $(CORNER) --out build/main/wire2-$(CORNER)

# The doubled-wire view's transistor run at slow and fast, outside CI (bench wire2 runs it at typ): each run's
# figures, failures too, are appended to doc/wire2-transistor.md with date and commit; the outputs stay in
# build/wire2-transistor/ for the table (make wire2-doc).
WIRE2_KEEP := tr_count_err,tr_correction_pct,tr_start_ppm,tr_start_runs,spur_dbc,power_mw,transistor_run_s
wire2-transistor:
	status=0; for c in slow fast; do $(PY) -m tilehop.sim.record --log doc/wire2-transistor.md --keep $(WIRE2_KEEP) \
	  --out build/wire2-transistor/$$c.out -- $(PY) -m tilehop.bench.blocks --wire2-transistor --corner $$c \
	  --out build/wire2-transistor/$$c || status=1; done; exit $$status

# The band count on the transistor top (second design review, case S1), outside CI: each corner's figures, failures
# too, are appended to doc/band-count.md with date and commit (BAND_CORNERS: default all three).
BAND_CORNERS ?= typ slow fast
BAND_KEEP := band,band_count,band_count_out,band_count_expected,band_vctrl_dist_mv,band_vpre_v,band_count_run_s
band-count:
	status=0; for c in $(BAND_CORNERS); do $(PY) -m tilehop.sim.record --log doc/band-count.md --keep $(BAND_KEEP) \
	  --out build/band-count/$$c.out -- $(PY) -m tilehop.bench.blocks --band-count --corner $$c \
	  --out build/band-count/$$c || status=1; done; exit $$status

# Row gain_error_pairs in its full form, outside CI: every seed's band search, ring, lock and DAC runs at each of the
# three pairs, beside the composed form that bench blocks prints. Each corner's figures, failures too, are appended
# to doc/gain-pairs.md with date and commit (PAIRS_CORNERS: default typ and fast).
PAIRS_CORNERS ?= typ fast
PAIRS_KEEP := full_pairs_measured,full_err_pairs_pct,composed_err_pairs_pct,full_raw_3p0_min_pct,full_raw_3p0_max_pct,full_raw_5p5_min_pct,full_raw_5p5_max_pct,full_trim_spare_top,composed_trim_spare_top,full_trim_spare_bottom,composed_trim_spare_bottom,gap_trim_codes,gap_raw_pct,gap_after_pct,full_cal_fail_pairs,composed_cal_fail_pairs,pairs_full_run_s
gain-pairs:
	status=0; for c in $(PAIRS_CORNERS); do $(PY) -m tilehop.sim.record --log doc/gain-pairs.md --keep $(PAIRS_KEEP) \
	  --out build/gain-pairs/$$c.out -- $(PY) -m tilehop.bench.mismatch --full-pairs --corner $$c \
	  --out build/gain-pairs/$$c || status=1; done; exit $$status

# doc/wire2.md from a whole sign-off run's folders (SPEC) and the transistor runs of make wire2-transistor.
SPEC ?= build/signoff/tilehop/spec
RUN  ?= the sign-off run in $(SPEC)
wire2-doc:
	$(PY) -m tilehop.doc.wire2 --spec $(SPEC) --run "$(RUN)" \
	  $(foreach c,slow fast,$(if $(wildcard build/wire2-transistor/$(c).out),--transistor $(c)=build/wire2-transistor/$(c).out))

# doc/datasheet.md from a whole sign-off run's folder (SPEC) and the hand-written head doc/datasheet-head.md.
datasheet:
	$(PY) -m tilehop.doc.datasheet --spec $(SPEC) --run "$(RUN)"

# The control logic through the kit's OpenROAD flow (bench flow's run, by hand), and the record of its routed area
# that the area estimate reads (flow/routed_area.json; bench flow compares every run with it, row flow_area_record).
flow:
	$(PY) -m tilehop.bench.flow --out build/flow/record --record flow/routed_area.json

# The supply-noise budget (outside CI: about 45 minutes of one core a corner): ripple at 10 MHz, 100 MHz and 1 GHz
# at every corner; each corner's figures, failures too, are appended to doc/supply-budget-runs.md with date and
# commit; supply-budget-doc then writes doc/supply-budget.md from the runs (SPUR: the reference spur a corner,
# dBc, from the sign-off's row reference_spur; SPUR_RUN names that run).
BUDGET_KEEP := tie_closed_10mhz_ps,tie_closed_100mhz_ps,tie_closed_1ghz_ps,tie_open_10mhz_ps,e_10mhz,recipe_check_pct,budget_cpu_s,budget_run_s
supply-budget:
	status=0; for c in typ slow fast; do $(PY) -m tilehop.sim.record --log doc/supply-budget-runs.md --keep $(BUDGET_KEEP) \
	  --out build/budget/$$c.out -- $(PY) -m tilehop.study.supply_budget --corner $$c --out build/budget/$$c || status=1; done; exit $$status
# RJ: random jitter a corner, ps rms (the sign-off's figure blocks.rj_ps); RJ_RUN names that run.
SPUR ?= typ=-51.4,slow=-53.2,fast=-51.1
SPUR_RUN ?= row reference_spur's figure loop.spur_dbc, transistor loop run of the CI run of commit f277226, 2026-12-21
RJ ?=
RJ_RUN ?=
supply-budget-doc:
	$(PY) -m tilehop.study.supply_budget --doc doc/supply-budget.md --runs build/budget --spur $(SPUR) --spur-run "$(SPUR_RUN)" \
	  $(if $(RJ),--rj $(RJ) --rj-run "$(RJ_RUN)")

# The ring's beta over bands, corners and temperature (doc/beta.md), outside CI: a few CPU-minutes.
beta:
	$(PY) -m tilehop.study.beta

# The ring's supply gain split by path (doc/supply.md), outside CI: each group's supply stepped by 10 mV at every
# corner, about 10 ring runs of under a minute each a corner (tilehop.study.supply_split). RING_AT=COMMIT splits the ring of
# an earlier commit (the table before a change); the outputs stay in build/supplysplit/.
RING_AT ?=
supply-split:
	status=0; mkdir -p build; $(if $(RING_AT),git show $(RING_AT):cells/ring.sp > build/ring_$(RING_AT).sp || exit 1;) \
	for c in typ slow fast; do $(PY) -m tilehop.study.supply_split --corner $$c $(if $(RING_AT),--ring build/ring_$(RING_AT).sp) \
	  --out build/supplysplit/$(or $(RING_AT),now)-$$c > build/supplysplit-$(or $(RING_AT),now)-$$c.out || status=1; \
	  cat build/supplysplit-$(or $(RING_AT),now)-$$c.out; done; exit $$status

# The area estimate alone (bench blocks prints it as area_est_um2), with the routed logic's recorded area.
area:
	$(PY) -m tilehop.bench.area --logic flow/routed_area.json

# The divider's margin in both views at one corner (bench divider).
divider:
	$(PY) -m tilehop.bench.divider --corner $(CORNER) --out build/main/divider-$(CORNER)

# The leaf blocks' shortest benches at the crossings of the specification's ranges (outside CI): doc/crossings.md,
# its reading in doc/crossings-reading.md.
crossings:
	TILEHOP_JOBS=2 $(PY) -m tilehop.study.crossings --out build/crossings

# gm/ID and delay tables at the three corners (build/tables, summary in doc/tables.md).
tables:
	$(PY) -m tilehop.study.tables

# Where a sign-off's CPU went: each bench, part and corner's runs, CPU-minutes and wall minutes, from the run
# folders of a whole sign-off (SPEC), as doc/signoff.md holds them (parts under 0.5 % of the whole folded).
cpu-table:
	$(PY) -m tilehop.measure.cpu $(SPEC) --least 0.5

# The committed PNG plots from a whole sign-off run's folder (SPEC): tuning curves, lock, hop and phase noise by
# source; the flow's layout is flow/plot_layout.py on a flow run's folder.
plots:
	$(PY) -m tilehop.doc.plots --loop $(SPEC)/loop/typ --rings $(SPEC)/model/typ/design --run "$(RUN)"
	$(PY) -m tilehop.bench.rj --from-run $(SPEC)/blocks/typ/random_jitter --plot doc/plots/phase_noise.png --run "$(RUN)"

pytest:
	$(PY) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "---- signoff/pending: rows not met and parts not built yet ----"
	@cat signoff/pending

test: pytest pending signoff
