"""erdkeep standby model: the macro's standby current summed from its parts at one corner.

    netlist.py   reads subcircuits and devices from the netlists that signoff hands over
    decks.py     writes the block simulations that make the tables (cell devices, header,
                 periphery) and runs ngspice
    reference.py writes the transistor reference: the macro in sleep, each block's supply pins on
                 ammeters of their own
    tables.py    reads and checks the tables
    standby.py   the equations: cell states, the bitline and VDDP balances, the sum
    readerr.py   the read error probability from the split at sae and the latch's offset
    bench.py     the command bench: simulates, solves, prints the figures
"""
