MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SOURCES = $(wildcard lib/*.tcl) $(wildcard catalogue/*.tcl) scripts/build.tcl

.PHONY: all views gds test tests check signoff clean

all: build/.views gds

# views of every catalogue cell
build/.views: $(SOURCES)
	rm -rf build/mag build/spice build/lef build/sym
	$(MAGIC) scripts/build.tcl
	touch $@

gds: build/.views scripts/gds.tcl
	rm -rf build/gds
	$(MAGIC) scripts/gds.tcl

# copy the built views over the committed ones
views: build/.views
	for kind in mag spice lef sym; do \
		rm -f views/$$kind/*.$$kind; \
		cp build/$$kind/*.$$kind views/$$kind/; \
	done

tests:
	tests/run

signoff: all
	signoff run signoff/primitives.toml

test: all tests signoff

clean:
	rm -rf build
