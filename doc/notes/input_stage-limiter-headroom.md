# input_stage: systematic offset from the limiter

## Symptom
At typical, with no mismatch, the trip point sat 8.2 mV below inn (dc sweep, schematic). M1 carried 4.68 uA and M2 only 4.24 uA at the balance operating point.

## Cause
The series limiter on M2 had its gate on a fixed line (vlim) from the bias block. At balance it left M2 only 0.105 V of source-drain voltage, so M2 sat at the edge of saturation while M1 did not, and the mirror ratio was off by 10%.

## Fix
The limiter's gate now follows inn, and the device is twice as wide as M3. Its source (M2's drain) then sits one VSG above inn, close to v1, so M2 copies M1 at the same source-drain voltage in and out of saturation. The vlim line and its bias devices are gone. After the change the typical trip was +0.26 mV (dc sweep, schematic), with I1 = 4.69 uA and I2 = 4.67 uA.
