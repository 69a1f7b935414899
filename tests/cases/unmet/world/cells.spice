* a cell the list may name
.subckt cellx a b
.ends
