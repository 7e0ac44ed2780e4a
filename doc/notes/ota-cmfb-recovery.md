# CMFB recovery at slow_cold

The row `cmfb_recovery` holds the OTA's output common mode to within 20 mV of vcm 8 us (16 cycles) after a start from discharged CMFB capacitors and low outputs. In the CI run of commit 7635a56, `ota_cm_start` read 4.33 us at tt and 2.76 us at fast_hot but 8.74 us at slow_cold, so the row failed there. The refresh capacitors of the switched-capacitor CMFB are small against its sense capacitors, so the control node moves only a part of its error each cycle, and more slowly at -40 C.

Fixed by refresh capacitors of twice the sense capacitors, after a preset of the control node was tried and dropped. The note on the CMFB preset has the figures.
