# ebepll: make targets. Two for a fresh machine:
#   make lock    the main job: the typical-corner transistor lock and its plot
#   make check   the tests: pytest, then `signoff run` on each configuration in signoff/
# Every target installs the Python packages it imports first (requirements.txt).

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM     := build/signoff/ebepll.sim

.PHONY: deps test check lock model headroom probes tuning clean logic results crossings layout layout-png

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests benches/crossings

# signoff's last line is the verdict; only SIGNOFF PASS is signed off. OPEN (exit 0) means every
# failure stands in signoff/pending; FAIL or ERROR exits non-zero and fails this target.
# The configurations run side by side (the stack's alone is short), each into its own log, printed
# whole when both have ended; either one's failure fails the target.
check: test layout
	@for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== $(SIGNOFF) run $$c (printed when it ends)"; \
	  ( $(SIGNOFF) run $$c > build/check_$$n.log 2>&1; echo $$? > build/check_$$n.rc ) & done; wait; \
	st=0; for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== $(SIGNOFF) run $$c"; cat build/check_$$n.log; \
	  rc=$$(cat build/check_$$n.rc 2>/dev/null || echo 1); echo "== exit $$rc"; [ "$$rc" = 0 ] || st=1; done; \
	echo "== signoff/pending (figures not yet met, parts not yet built)"; cat signoff/pending; exit $$st

# the typical-corner transistor loop (bench loop at tt), then the lock-transient plot
lock: deps
	$(SIGNOFF) sim signoff/ebepll.toml loop --corner tt
	$(PYTHON) benches/plot_lock.py $(SIM).loop/spec/loop/tt docs/img/lock_tt.png

# the model bench alone (block benches and the model) at one corner: make model CORNER=slow
CORNER ?= tt
model: deps
	$(SIGNOFF) sim signoff/ebepll.toml model --corner $(CORNER)

# bias currents, Icp*R1 and the stack's node voltages at typical (design review R2, R8)
headroom: deps
	$(SIGNOFF) sim signoff/ebepll.toml headroom --corner tt

# probe decks of kit facts (docs/notes/kit-mult-ignored.md, lockdet's delay choice), run as they are
# at tt with the kit's combined library (the decks' .lib names the kit's models as sky130A/...: a link in the run
# folder to $PDK_ROOT/sky130A resolves them; the sign-off tool gives its benches the corner's own)
probes:
	@test -d "$(PDK_ROOT)/sky130A" || { echo "no SKY130 kit at PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@mkdir -p build/probes && printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > build/probes/.spiceinit
	@ln -sfn "$(PDK_ROOT)/sky130A" build/probes/sky130A
	@for d in benches/probes/*.sp; do echo "== $$d"; (cd build/probes && ngspice -b ../../$$d 2>&1 | grep -E '^[a-z0-9_]+ += ') || exit 1; done

clean:
	rm -rf build

# the drawn stack: Magic runs layout/stack.tcl (the kit's device generators and the wires between
# them) and writes build/layout/stack.gds; the sign-off tool's extraction (capacitance only) gives
# build/extracted/stack.spice, whose parallel fingers layout/merge_fingers.py merges into
# build/layout/stack_pex.spice, the netlist every bench simulates (signoff/ebepll.toml, stack.toml)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/stack_pex.spice

build/layout/stack.gds: layout/stack.tcl
	@test -f "$(MAGICRC)" || { echo "no Magic set-up for SKY130 at $(MAGICRC)"; exit 1; }
	@mkdir -p build/layout && rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/stack.tcl > magic.log 2>&1 < /dev/null
	@grep -q '^stack drawn' build/layout/magic.log || { tail -20 build/layout/magic.log; echo "layout/stack.tcl did not finish"; exit 1; }
	@test -s $@ || { echo "no $@"; exit 1; }

build/layout/stack_pex.spice: build/layout/stack.gds layout/merge_fingers.py design/stack.spice
	$(SIGNOFF) extract -D stack_pex= signoff/ebepll.toml stack
	$(PYTHON) layout/merge_fingers.py build/extracted/stack.spice $@

# docs/img/stack_layout.png from the drawn stack (the klayout module of $$PYTHON_EXE)
layout-png: layout
	$(PYTHON_EXE) layout/plot.py build/layout/stack.gds docs/img/stack_layout.png 1000 800

# tuning curves of the stack, all 16 codes, at tt and both temperature ends (the vco bench: its window ends
# on every code and the 50 mV staircase at the lock point; about 8 minutes)
tuning: deps
	$(PYTHON) benches/tuning.py build/tuning_tt tt
	cp build/tuning_tt/tuning.png docs/img/tuning_tt.png

# the controller's bench alone: cocotb cases around the plant, and the reset test (Icarus)
logic: deps
	$(PYTHON) benches/logic/run.py

# docs/results.md from the last whole sign-off run (build/signoff/ebepll, left by `make check`)
results:
	$(PYTHON) benches/results.py

# each block's shortest bench at tt and the four corners that cross the locked ones (outside CI,
# about half an hour): docs/crossings.md
crossings: deps
	$(PYTHON) benches/crossings/run.py

# the controller through the kit's stock OpenROAD flow (sky130hd, flow/run.sh) and its routed database
# read at the slow and the fast corner with the 5 % derate: the flow bench by hand, into build/flow
# (about 6 minutes on 2 threads)
.PHONY: flow
flow: deps
	$(PYTHON) benches/flow.py

# the oscillator's phase noise at the slow corner (bench pn: an estimate from the ISF and .noise, with
# each source's share) and its plot by source, docs/img/pn_slow.png (about 6 minutes)
.PHONY: pn
pn: deps
	$(SIGNOFF) sim signoff/ebepll.toml pn --corner slow --out build/pn_slow
	cp build/pn_slow/spec/pn/slow/pn.png docs/img/pn_slow.png
