# Operating point with the sensed CMFB replica

Once the CMFB replica got its sense pair, `ota_dc` lost its operating point at four of five corners. Gmin stepping and source stepping both failed, ngspice fell back to a transient operating point, and the servo on cmc was left 0.3 V off, so the bench voided the run. The replica alone converges at once. The trouble is the first Newton step of the whole bench, which starts the new high-gain node rsense at 0 V next to the steep servo.

The OTA benches that take an operating point (`ota_dc`, `ota_loop`, `ota_cm`, `ota_residue`, `ota_reset`, `ota_noise`, `ota_offset`) now add rsense at 0.66 V and vbcm at 0.87 V to their nodesets. With these two, `ota_dc` converged at all seven corners, and for rsense between 0.6 and 0.7 V. A nodeset on vbr as well broke slow_cold again, so there is none.
