"""isotail char: characterisation of the cells into Liberty, Verilog models and the datasheet."""
