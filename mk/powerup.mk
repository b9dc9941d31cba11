# First conversions from power-up at slow_cold, a whole-circuit run for the datasheet, outside CI

POWERUP_CORNER ?= slow_cold

.PHONY: powerup
powerup: build
	rm -rf build/powerup/$(POWERUP_CORNER) && mkdir -p build/powerup
	signoff sim mk/powerup.toml powerup --corner $(POWERUP_CORNER) --out build/powerup/$(POWERUP_CORNER) \
		> build/powerup/$(POWERUP_CORNER).log 2>&1; status=$$?; cat build/powerup/$(POWERUP_CORNER).log; exit $$status
