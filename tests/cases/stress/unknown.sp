* instance of a subcircuit that is not defined
xtop in out hi 0 missing_block
.end
