Clock tree dummy loads taken for missing parasitics
===================================================

The parasitic check of the routed timing stopped on two drivers without annotation, clkload0/Y and clkload1/Y. They are the inverters that the clock tree builder adds as dummy loads to balance its leaves, and their outputs drive no net, so they have nothing to extract. The check in flow/sta.tcl now accepts an unannotated driver only when it has no net, and still stops on any partly annotated driver or any loaded net without parasitics.
