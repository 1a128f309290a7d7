# Irisum sinc-squared decimator flow settings

export DESIGN_NAME = irisum_sinc2
include $(dir $(lastword $(MAKEFILE_LIST)))irisum_flow.mk

# Skip the generic abc pass, which leaves slow ripple adders on this kit
export SYNTH_ARGS = -noabc

export CORE_UTILIZATION = 40
export CORE_MARGIN = 4
