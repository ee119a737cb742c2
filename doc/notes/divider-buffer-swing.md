# CML-to-CMOS buffer: outputs short of the rails

## Failure

The first cml2cmos used a cross-coupled inverter pair between its two predriver outputs. That pair latched, so the inverters ahead of it could not flip it and the outputs stopped toggling. Once the pair was moved to the outputs, the chain of three inverters was too slow for 2.4 GHz into 80 fF. At the slow corner the outputs reached only 1.6 V, and the duty cycle was 37 to 42 %.

## Fix

The preamplifier swing was raised to 0.6 V (1 kOhm loads, 0.6 mA tail). The chain now has four inverters with a fan-out of about 2, and the cross-coupled pair (8 um and 4 um) sits on the outputs, where it keeps out and outb complementary without holding either one. The P/N ratio of the output driver (2.6) centres the duty cycle between the fast and slow corners.
