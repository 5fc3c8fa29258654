BUILD ?= build
JOBS ?= $(shell nproc)
TOOLS := $(BUILD)/cmake
STICKS := $(sort $(wildcard cells/*.stick))

.PHONY: library tools test views signoff clean

library: tools
	$(TOOLS)/zarthgen --template tech/template.json --out $(BUILD) $(STICKS)

tools:
	cmake -S . -B $(TOOLS) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(TOOLS) -j $(JOBS)

test: library
	ctest --test-dir $(TOOLS) --output-on-failure -j $(JOBS)

# committed abstracts, compared with the built ones by [[rebuilt]]
views: library
	cp $(BUILD)/lef/zarth.lef $(BUILD)/lef/zarth_site.lef lef/

signoff: library
	signoff run signoff/zarth.toml

clean:
	rm -rf $(BUILD)
