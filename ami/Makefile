# ----------------------------------------------------------------------------
# Makefile  builds the receiver's AMI library beside its .ibs and .ami
# ----------------------------------------------------------------------------
# `make -C ami` leaves topvane.ibs, topvane_rx.ami and topvane_rx.so together in ami/build;
# BUILD=DIR puts them in DIR.
BUILD    ?= build
CXX      ?= g++
CXXFLAGS ?= -O2
override CXXFLAGS += -std=c++17 -fPIC -Wall -Wextra

.PHONY: all clean

all: $(BUILD)/topvane_rx.so $(BUILD)/topvane_rx.ami $(BUILD)/topvane.ibs

$(BUILD)/topvane_rx.so: topvane_rx.cpp | $(BUILD)
	$(CXX) $(CXXFLAGS) -shared -o $@ $<

$(BUILD)/topvane_rx.ami: topvane_rx.ami | $(BUILD)
	cp $< $@

$(BUILD)/topvane.ibs: topvane.ibs | $(BUILD)
	cp $< $@

$(BUILD):
	mkdir -p $@

clean:
	rm -rf build
