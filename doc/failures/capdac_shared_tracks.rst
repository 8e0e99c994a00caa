Trunks on shared tracks shorted where their spans were underestimated
=====================================================================

Trunks in the capdac channels share a track when their spans do not overlap. The first packing took a net's span from the bars it drops from, but a bottom-plate trunk (bs, bf, b0 to b7) also runs left to its riser from the lower channel, so it ran through the trunks packed beside it: LVS found 96 nets in the layout for the 120 of the schematic, and DRC 12 M5.b errors at the risers' pads. The span of each bottom-plate net now includes the left edge. The upper trunk of a net of both rows gets only the span of its bars and capacitors, because its port leaves from the lower trunk and its riser is held inside that span, which took 6 um off the second channel.

Three more DRC failures came from spacing taken too tight. Bootstrap capacitors 6 um apart put each TopMetal1 tab within 1.64 um of the neighbouring plate (6 TM1.b and 6 MIM.e errors), so they are kept 10 um apart as before. Pin columns 0.45 um apart left the 0.4 um metal5 pads of neighbouring columns 0.206 um apart on the diagonal (28 M5.b errors); at 0.5 um they are 0.224 um apart, over the rule's 0.21 um. With the bootstrap capacitors moved up under the second band's NMOS row, the first trunk of that band lay 0.15 um from the capacitors' metal5 plates (4 M5.b and 4 M5.e errors), and the band was raised by 0.3 um.
