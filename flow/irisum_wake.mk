# Irisum wake-up sequencer flow settings

export DESIGN_NAME = irisum_wake
include $(dir $(lastword $(MAKEFILE_LIST)))irisum_flow.mk

# Keep the hand-chosen state codes, as the simulation netlist does
export SYNTH_ARGS = -nofsm

export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
