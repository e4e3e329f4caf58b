TCLSH ?= tclsh

.PHONY: all test rule-study

all: rule-study

rule-study:
	$(TCLSH) gen/rule_study.tcl

test:
	$(TCLSH) tests/run.tcl
