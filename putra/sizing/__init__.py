"""Hand sizing of the folded-cascode OTA from gm/ID tables."""
