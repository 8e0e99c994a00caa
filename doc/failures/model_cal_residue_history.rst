Calibration residue read after full-scale conversions
=====================================================

With capdac drawn and extracted, the model's null lay 1.04 code above the transistors' at ss_cold (129.26 against 128.22), against the 0.25 code of the null_gap row, while gain_after_cal and model_agreement held (``signoff sim signoff/reufold.toml calibration --corner ss_cold --samples 0`` on the merged core, capdac and wire loads). The model adds to every trial the calibration residue that reverses with pol, and takes it from the settling deck's calibration cycles at code 128. There those cycles followed four conversions of the deck's full-scale input, and the first cycle of pol 0 read 1.09 mV, where the search's own first trial at code 128 read 0.40 mV. The search runs after a wake with the input at zero, and the drawn bottom-plate switches keep more of a full-scale input's history than the schematic ones did.

The settling deck now holds its input at zero until the calibration cycles are over, and applies the full-scale input just before the last cycle, whose amplify phase gives the settling figure. Its calibration cycles then read 0.39 and 0.13 mV at ss_cold, as the search's trials do. Before that change, a deck two cycles shorter, with en at the start, moved the first calibration residue of pol 0 at ss_cold from 1.09 to 2.15 mV, so the deck keeps its ten cycles.
