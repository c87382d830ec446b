# Cascode mid node in the tuned buffer layout

The first layout of `tuned_buffer` failed LVS with 13 NMOS in the layout against 7 in the schematic. The gain stage (XM1) and the cascode (XM2) are drawn as two 8-finger devices stacked on the same stripe positions, and each drain stripe of XM1 was carried up on its own Metal2 column to the source stripe above it in XM2. The four columns were never joined, so the layout held four separate series pairs with four mid nodes instead of one cascode.

A Metal2 bar between the two devices now joins the four columns, and LVS matches. The bar lies between the two gate bars, below the Metal2 columns that carry the tank, so it adds no capacitance to `tank`.
