# Block fragments: block/*.mk other than this file
include $(filter-out block/block.mk,$(wildcard block/*.mk))
