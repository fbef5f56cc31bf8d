# the [spice] options of the project's configuration, for the bench's decks
[library]
cells = ["case_nand2"]

[spice]
options = "gmin=1e-15 abstol=1e-15 klu"
