# gain step into a VSWR 2:1 load ring at every corner, recorded under runs/loadpull/

LOADPULL_LOG := build/runs-loadpull.log
comma := ,

.PHONY: loadpull

# Old tables are removed first so that a failed run cannot be read as a new
# one. The table step runs even after a failed simulation, and the target
# fails at the end if either step did.
loadpull: deps layout
	@rm -rf build/runs/loadpull runs/loadpull; \
	mkdir -p build runs/loadpull; \
	echo "signoff sim $(CONFIG) sparam --corner $(CORNERS)"; \
	signoff sim $(CONFIG) sparam --corner $(CORNERS) --samples 0 -j 4 --out build/runs/loadpull > $(LOADPULL_LOG) 2>&1; \
	sim_status=$$?; \
	echo "signoff sim exit status $$sim_status" >> $(LOADPULL_LOG); \
	$(PYTHON) tools/loadpull.py build/runs/loadpull $(subst $(comma), ,$(CORNERS)) --table runs/loadpull/table.md > build/runs-loadpull-table.log 2>&1; \
	table_status=$$?; \
	cat build/runs-loadpull-table.log; \
	cat build/runs-loadpull-table.log >> $(LOADPULL_LOG); \
	echo "tools/loadpull.py exit status $$table_status" >> $(LOADPULL_LOG); \
	cp $(LOADPULL_LOG) runs/loadpull/sim.log; \
	if [ $$sim_status -ne 0 ] || [ $$table_status -ne 0 ]; then \
	    echo "loadpull: signoff sim exit status $$sim_status, tools/loadpull.py exit status $$table_status"; \
	    exit 1; \
	fi
