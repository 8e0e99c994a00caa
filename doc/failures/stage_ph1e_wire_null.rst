Calibration null moved with the wire load on ph1e
=================================================

With the wire loads of the stage sized from the floorplan, ph1e and ph1eb each carry 200 um of metal4 (50 fF) from the clocks across the core to capdac, about as much again as the gates of the summing-node and bridge resets. The slower edge changes the charge that the summing-node resets leave, and the calibration residue that reverses with pol, read by the settling deck at code 128, rose from 289 to 417 uV at tt. The transistors' null moved from 128.73 to 129.09 at tt and from 128.55 to 128.75 at ss_hot, and the gain after calibration still held (-0.028% and -0.042%). The model follows the null through that residue but moved further, to 129.30 and 129.02, so null_gap rose from 0.17 to 0.21 code at tt and from 0.20 to 0.27 code at ss_hot, where it misses the 0.25 limit (``signoff sim signoff/reufold.toml calibration --corner ss_hot --samples 0``, on commit 7205ef6 with today's loads and on commit 5f3bc51 with the new ones). With the new loads the other corners gave 0.246 code at ss_cold, 0.068 at ff_cold and 0.124 at ff_hot, and model_agreement stayed within 0.037%.

The model's settling deck at tt was run again with the loads removed group by group. Without the phase, select and trim loads the reversing residue read 293 uV, and with only ph1e and ph1eb loaded it read 404 uV, so the edge of ph1e accounts for nearly all of the move. The transistors' trials at ss_hot show where the model parts from them: the first trial of pass 0 at code 128 reads 210 uV above the line through the later trials, while the first trial of pass 1 lies within 13 uV of its line. The settling deck gives one whole cycle in each polarity, each the first after a change, and the model adds what it reads there to every trial. The null_gap row is not yet met with these loads. A buffer for ph1e beside capdac, or a calibration residue taken from later cycles than the first, are the two fixes in view.
