StrongARM decision followed the held state
==========================================

With the NAND SR latch driven straight from the out nodes, the strongarm block bench at tt gave the same decision for +1 mV and -1 mV of overdrive. The input capacitance of each NAND depends on the state it holds, and that imbalance outweighed 1 mV on the lightly loaded out nodes. Inverters with a high trip point now buffer the out nodes into a NOR SR latch, and the same bench then resolves both signs in 0.57 ns.
