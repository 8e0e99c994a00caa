Model's noise deck lost the bridge nodes of the drawn capdac
============================================================

In the clean-clone run of commit 139ee2c the model bench failed at tt. Its copy of the noise deck holds the trim arrays' bridge nodes through 1 Gohm resistors named by their schematic path (xcapdac.xtrimp.bridge). signoff rewrites such paths for a drawn block in the decks it runs, as the flat extraction names them (xcapdac.xtrimp_bridge), but a deck composed by the model is not rewritten, so each resistor held a new node of its own and the bridges floated. At tt the latch-noise operating point then failed after gmin and source stepping and the transient fallback. The model now writes those paths as the netlist names them (``signoff sim signoff/reufold.toml model --corner tt --samples 0``: 0.0129% and 59.3 dB).
