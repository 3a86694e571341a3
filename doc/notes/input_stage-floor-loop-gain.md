# input_stage: the vr floor took the mirror loop's gain

## Symptom
The loop bench measured on the schematic a low-frequency loop gain of 2.8 to 3.6 dB at four corners and -0.7 dB at slow_cold, where the loop gain never crossed unity and no phase margin could be read.

## Cause
The floor was a source follower (5 um by 1 um) from vdd to vr, only 30 to 80 mV below the balance vr. At balance it carried 0.45 to 1.6 uA, up to 40% of Mcg's current, and its 10 to 49 uS shunted vr. A follower on the same exponential law that holds M1 to a few times its balance current must carry a sizeable part of that current at balance, so shrinking it trades loop gain for tripped power.

## Fix
The floor is now regulated. A small sensor (0.8 um by 4 um) drives node h against a 0.15 uA PMOS load, and a PMOS clamp (8 um by 0.5 um) from vdd supplies vr when h falls. A 4 um by 4 um PMOS gate capacitor on h stops a 24 MHz oscillation of the clamp loop seen when tripped at fast_cold. M5 went from 5 um to 4.25 um wide to keep I3 near 2.5 uA once the floor draws nothing at balance. The loop bench then gives 28.4 dB, 21 MHz and 69.2 degrees at typical, 25.1 dB and 69.6 degrees at slow_cold, and 22.6 dB and 77.2 degrees at fast_hot (schematic).
