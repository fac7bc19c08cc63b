# flow/ — blu_ctrl through OpenROAD-flow-scripts

| file | what it holds |
|---|---|
| flow.py | bench flow: runs the stock flow from $FLOW_HOME in a work folder outside the sources, then the power step, prints the figures from OpenROAD's reports and writes each step's time to stages.txt |
| config.mk | the design's flow settings: sources, SDC, corners, floorplan, cell spacing, signal layers, the detailed router's arguments |
| blu_ctrl.sdc | the logic's constraints (asap7: ps and fF) |
| route.tcl | the detailed router's two threads (the flow's hook before detailed routing) |
| fastroute.tcl | global routing's layers and capacities: the kit's, with 20 % of M2 offered |
| power.tcl | the routed design's power at the typical corner, with the clocks of lock |

`make flow` runs bench flow alone (`signoff sim signoff/blusampler.toml flow`); `make logic` runs it after
the logic benches. By hand: `python3 flow/flow.py --dir build/flow`. Results and the constraints' reasons
are in doc/flow.md.
