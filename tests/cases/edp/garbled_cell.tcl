# a cell description whose list of inputs is never closed
dict create \
    inputs {A B \
    outputs {Y}
