# Design notes

Each design failure met while building tabard-upmix, with its cause and its fix. Figures name
the run that gave them and whether they come from the model, the schematic or an extracted layout.
