# Characterization fragments: char/*.mk other than this file
include $(filter-out char/char.mk,$(wildcard char/*.mk))
