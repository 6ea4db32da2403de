# Bias generator: leg units per MDAC, trim bits and the leg unit current at trim code 7
legs: {mdac1: 4, mdac2: 2, mdac3: 1}
trim_bits: 3
unit_current_ua: 24750
vdd_v: {min: 3.0, typ: 3.3, max: 3.6}
