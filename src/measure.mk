.PHONY: measure

MEASURE_OBJ := $(BUILD)/obj/measure

measure: $(BUILD)/bin/measure $(BUILD)/bin/measure_test

$(MEASURE_OBJ)/measure.o: src/measure/measure.cpp src/measure/measure.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(MEASURE_OBJ)/main.o: src/measure/main.cpp src/measure/measure.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(MEASURE_OBJ)/measure_test.o: tests/measure/measure_test.cpp src/measure/measure.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Isrc/measure -c $< -o $@

$(BUILD)/bin/measure: $(MEASURE_OBJ)/main.o $(MEASURE_OBJ)/measure.o
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/bin/measure_test: $(MEASURE_OBJ)/measure_test.o $(MEASURE_OBJ)/measure.o
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@
