# Lane model: library for the DPI and AMI builds, command-line driver, tests

CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -fPIC
VERILATOR_ROOT_FOUND := $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)
VERILATOR_INCLUDE ?= $(or $(VERILATOR_ROOT_FOUND),/usr/share/verilator)/include/vltstd
BUILD := ../build/model
AMI := ../build/ami/rx.so

TOOLS := main.cpp test_model.cpp ami.cpp
SOURCES := $(filter-out $(TOOLS),$(wildcard *.cpp))
OBJECTS := $(SOURCES:%.cpp=$(BUILD)/%.o)

.PHONY: all ami sources test clean

all: $(BUILD)/librxmodel.a $(BUILD)/rxmodel $(BUILD)/test_model

sources:
	@echo $(addprefix $(CURDIR)/,$(SOURCES))

$(BUILD)/%.o: %.cpp $(wildcard *.hpp) | $(BUILD)
	$(CXX) $(CXXFLAGS) -I. -I$(VERILATOR_INCLUDE) -c $< -o $@

$(BUILD)/librxmodel.a: $(OBJECTS)
	rm -f $@
	ar rcs $@ $^

$(BUILD)/rxmodel: $(BUILD)/main.o $(BUILD)/librxmodel.a
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/test_model: $(BUILD)/test_model.o $(BUILD)/librxmodel.a
	$(CXX) $(CXXFLAGS) $^ -o $@

# the receive AMI library; symbols of the static library stay inside it
ami: $(AMI)

$(BUILD)/ami.o: CXXFLAGS += -fvisibility=hidden

$(AMI): $(BUILD)/ami.o $(BUILD)/librxmodel.a
	mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -shared -Wl,--exclude-libs,ALL $^ -o $@

$(BUILD):
	mkdir -p $@

test: $(BUILD)/test_model
	$(BUILD)/test_model

clean:
	rm -rf $(BUILD)
