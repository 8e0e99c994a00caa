Model's capacitance deck read vcmi's swing as Cs
================================================

The model's capacitance deck on capdac runs two copies of the block. The first sits on the core and its summing nodes are driven by a 1 A AC current, which gives their whole capacitance. The second has its summing nodes held at vcmi, and the current from its references and outputs is read there. In the first cut the held nodes took vcmi from the first copy's core through a controlled source, and the injected current moved vcmi by about 1.7 kV in the linear analysis. That swing reached the held nodes, and at tt the deck read Cs as 811 fF, Cf as 895 fF and trim weights that fell with the code (``signoff sim signoff/reufold.toml model --corner tt`` on the working tree of commit 520fcaa). The held nodes now take vcmi through a 1 Gohm and 1 F filter, and the deck reads Cs 448.8 fF, Cf 500.0 fF and bit 7 at 51.16 fF, the same as the loose capacitors did.

Every operating point of that deck fell back to a transient one, 11 in one run, because the bridge nodes of the trim arrays float in amplify. The decks now hold each bridge node to vcm through 1 Gohm, at the path of the trim array inside capdac, which brought one operating point and AC run from 21 s to 7 s with the same currents to nine digits.
