"""Sizing of the blocks: the specification files, the relations of Pipeline ADC Design Methodology and the gm/Id table."""
