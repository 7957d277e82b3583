# Model counting above the transistors in the fast range

## What failed
The first cut of the model bench gave count_error 2 at tt (17 on transistors, 19 in the model) and
at ff (19 against 21), exactly at the limit of model_agreement, and 0 at ss. It also lost the 3 ke-
fast-range hit of its INL sweep at ss, which the transistor channel counts, and printed an INL
figure over a sweep that started at 0 counts.

## Cause
The oscillator frequency was not the cause: the model's loop already slowed near the end of the
burst as the transistors do. The model's latch input stayed above balance about 5 ns too long,
because the CSA discharge came from two slope points (about 10 mV high from 45 to 75 ns) and the
preamplifier was a linear lag with a fixed clip (19.5 mV fit error at tt). The crossing-delay
correction could only add delay, while at ss the model crossed 1.7 ns late.

## Fix
The bench fits gain, rise, slope and knee together against the CSA pulse of its front run, the
preamplifier saturates as a differential pair with its swing fitted from the same run, the loop
strobe is timed as measured (rise, decision, fall after loop_fall_ns, low for loop_low_ns), and the
crossing delay is corrected in either direction. The INL sweep refuses to print a figure when a
hit of the sweep is lost. The model bench then gave count_error 1, 0 and 2 at tt, ss and ff
(signoff sim of the model bench on the tree of the model's second cut). ff still sits at the
limit: the core's last strobe, at +7.9 mV, decides below, and the model's loop is slightly fast.
