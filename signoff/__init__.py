"""Sign-off of cells and arrays: DRC (Magic, kit KLayout decks), LVS (netgen), extraction, XOR, LEF."""
