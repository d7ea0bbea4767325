# Crossed-corner runs of the block benches, outside CI

.PHONY: crossed

crossed: tools
	bash scripts/crossed_corners.sh
