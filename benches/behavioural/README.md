# Behavioural stand-ins

These files model the leaf cells and three composites with B-sources, so that the lane bench can be run and debugged before every transistor block exists. They are never used by a signoff bench, which takes its cells from the netlist that signoff supplies.

| file | contents |
|---|---|
| cells.spice | one stand-in for each leaf cell, with the cell's own ports and polarities |
| tx.spice | the tx composite built from the stand-ins |
| rx_dqs.spice | the rx_dqs composite built from the stand-ins |
| deser.spice | clkdiv, deser14 and deser28, with the word capture delayed past the odd shift |
| netlist.py | writes a netlist of the leaf cells that takes each cell from cells/ where it exists and its stand-in otherwise |

The stand-ins follow the project's conventions. The tap DAC gives 5 mV a code on each side of a 700 ohm load, the delay line steps 60 ps a coarse code and 7.5 ps a fine code, and txmux takes both bits at the falling clock edge. The delay line takes its code bus in each low phase of its output while `load` is high and holds it while `load` is low. It has no synchroniser, which makes no difference in the lane, where `load` stays high. Timing and currents are idealised, so the energy and eye figures of a run on stand-ins say nothing about the design.

A lane run by hand on a mixed netlist, with the composites that do not exist yet replaced by their stand-ins:

```
python3 benches/behavioural/netlist.py /tmp/lane/cells.spice
python3 lane/lane.py --header HEADER --netlist /tmp/lane/cells.spice --dir /tmp/lane \
    --composite benches/behavioural/rx_dqs.spice --strobe-step 5e-12
```

The stand-in delay line needs the 5 ps step in the strobe runs. At 10 ps the edges of some codes wander by
several picoseconds from period to period, and the sweep stops on them.

Without `--header`, the bench loads the PDK's combined library for tt itself, which adds about 12 s to every simulation.
