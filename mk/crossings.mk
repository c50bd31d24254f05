# CROSSINGS
# Each block's shortest bench at the specification's crossings, outside CI. The log and run folder
# of each bench and crossing land in build/crossings/, and the target fails when any run misses or stops.

CROSSINGS_OUT := build/crossings
CROSSING_CORNERS ?= slow_cold fast_hot_low slow_fast_passives fast_slow_passives
CROSSING_BENCHES ?= prescaler_quiet dco_ends refbuf fcount_fast fcount prescaler_fmax bias outbuf divider tdc

.PHONY: crossings
crossings: netlists
	@mkdir -p $(CROSSINGS_OUT)
	@status=0; \
	for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSING_CORNERS); do \
	    signoff sim mk/crossings.toml $$bench --corner $$corner > $(CROSSINGS_OUT)/$$bench.$$corner.log 2>&1 \
	      || status=1; \
	    head -n 1 $(CROSSINGS_OUT)/$$bench.$$corner.log; \
	    rm -rf $(CROSSINGS_OUT)/$$bench.$$corner; \
	    cp -a build/signoff/crossings.sim.$$bench/spec/$$bench/$$corner $(CROSSINGS_OUT)/$$bench.$$corner; \
	  done; \
	done; \
	exit $$status
