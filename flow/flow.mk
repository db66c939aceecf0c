.PHONY: flow

# the flow in build/flow, read as the flow bench reads it
flow:
	flow/run.sh $(BUILD)/flow
	python3 benches/flow.py $(BUILD)/flow
