# Sign-off fragments: one .mk per gate family in signoff/ (drc.mk, lvs.mk, xor.mk, sim.mk, ...)
include $(filter-out signoff/signoff.mk,$(wildcard signoff/*.mk))
