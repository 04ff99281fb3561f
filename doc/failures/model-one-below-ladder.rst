Model's trip of a 1 sits at the bottom of the ladder
====================================================

In the calibration record over 1,000 offset draws at tt, the model found the 1's trip at code 0 in 812 draws, 1 in 168 and 2 in 20, and the code at 15 to 17, where the transistor margin bench finds the 1's trip at 7 and the code at 18 (trips 7 and 29, run build/records/margin_tt). A first cut of the model discharged the bitline of a 1 at the cell's read current until the strobe, to about 0.66 V at tt, far below the ladder, so the trip was 0 in every draw. The model now holds the level it senses at sample_floor_v (1.205 V at tt, from the model bench's sample deck), which is still five to seven taps below what the transistor amplifier takes from a falling bitline as its sampling switch opens. The model's search therefore leans on the 0's trip alone, and its margin on the 1's side is wider than the transistors' by five to seven codes. The read access that model_agreement holds moves little, because the model's decision time grows with the log of the input. Not fixed here. Runs: build/records/offsets, with parameters from build/records/model_1.8_27.
