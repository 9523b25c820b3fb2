garbled deck
this is not spice
