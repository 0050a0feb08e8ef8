CORNERS := tt ss ff

.PHONY: corners
corners: $(CORNERS:%=build/corner/%.spice)

build/corner/%.spice: design/corner_header.sh
	@mkdir -p $(@D)
	bash $< $* > $@

# TESTS: measurement code, then the whole sign-off, then the open items
.PHONY: test
test:
	python3 -m pytest -q tests
	@status=0; signoff run signoff/leeshift.toml || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# HEADROOM at the ripple trough: ss, -40 C, VDD = 1.42 V, inputs at 0.81 V
.PHONY: headroom
headroom: build/corner/ss.spice
	python3 design/headroom.py > build/headroom.md
	@cat build/headroom.md
