# corner crossings, outside CI, recorded under runs/crossings/

CROSSINGS := runs/crossings.toml
CROSSING_CORNERS := ff_hot ss_hot_rc_low ss_hot_hv ff_cold_rc_high
CROSSING_BENCHES := sparam p1db predrv_loop stab_loop startup quiescent

.PHONY: crossings

# The crossings run side by side, each through its benches in turn. Every
# bench runs at every crossing even after a failure, a failed run leaves a
# mark under build/crossings, and the target fails at the end if any did.
crossings: deps layout
	@rm -rf runs/crossings build/crossings; \
	mkdir -p build/crossings; \
	for corner in $(CROSSING_CORNERS); do \
	    ( for bench in $(CROSSING_BENCHES); do \
	        out=build/crossings/$$corner/$$bench; \
	        log=build/crossings/$$corner-$$bench.log; \
	        keep=runs/crossings/$$corner/$$bench; \
	        mkdir -p $$keep; \
	        echo "signoff sim $(CROSSINGS) $$bench --corner $$corner"; \
	        start=$$(date +%s); \
	        signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0 --out $$out > $$log 2>&1; \
	        status=$$?; \
	        echo "elapsed $$(( $$(date +%s) - start )) s" >> $$log; \
	        echo "signoff sim exit status $$status" >> $$log; \
	        cp $$log $$keep/sim.log; \
	        if [ -f $$out/spec/table.md ]; then \
	            cp $$out/spec/table.md $$out/spec/values.csv $$keep/; \
	        else \
	            echo "no table was written" > $$keep/table.md; \
	        fi; \
	        [ $$status -eq 0 ] || touch build/crossings/failed-$$corner-$$bench; \
	    done ) & \
	done; \
	wait; \
	for corner in $(CROSSING_CORNERS); do \
	    for bench in $(CROSSING_BENCHES); do \
	        printf '## %s at %s\n\n' $$bench $$corner; \
	        cat runs/crossings/$$corner/$$bench/table.md; \
	        echo; \
	        tail -n 2 runs/crossings/$$corner/$$bench/sim.log | sed "s/^/- /"; \
	        echo; \
	    done; \
	done > runs/crossings/table.md; \
	failed=$$(cd build/crossings && ls failed-* 2>/dev/null | sed 's/^failed-//'); \
	if [ -n "$$failed" ]; then echo "crossings: failed:" $$failed; exit 1; fi
