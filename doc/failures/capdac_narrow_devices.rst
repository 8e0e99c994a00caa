Narrow transistors from the generator broke the metal rules
===========================================================

The first capdac drawing failed DRC on 208 M1.b, 256 M2.b and 260 V2.c1 errors. Every 0.13 um finger of a multi-finger device gets its own gate contact, and neighbouring contacts lie 0.08 um apart on metal1; the core never met this, because its short fingers are at least 0.3 um long. In the devices narrower than 1 um (the bootstrap's 0.5 um devices, the trim switches of bits 0 to 3 and the code buffers) the generator's drain and source metal2 runs to the edge of the diffusion, within 0.21 um of the gate contact's metal2. Every transistor of capdac is now drawn with its gate contacts joined (conn_gates), and the narrow ones without the generator's vias: a via1 on the centre line of each drain and source with metal2 out to bars beside the guard ring, and a widened gate contact with its own via1. DRC then passed.
