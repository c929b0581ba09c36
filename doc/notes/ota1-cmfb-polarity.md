# ota1: the first CMFB closed a positive loop

## Symptom

In the first cut the switched-capacitor CMFB drove the gates of the first-stage NMOS loads. A clocked transient at typical started with both outputs near 0 V and never recovered. The CMFB node ran down to -0.2 V while the outputs stayed at 11 mV.

## Cause

The sense capacitors make the control node follow the output common mode, so the control path must invert once. From the load gates to the outputs there are two inverting stages, the first-stage load and the NMOS second stage, so the common-mode loop had positive feedback.

## Fix

The CMFB node now drives the second-stage PMOS sources M7A and M7B, which invert once. It also drives M11, whose drain current sets the diode Md and through it the CMFB half of the first-stage load (M4A, M4B). That path inverts three times, so both paths have the same sign. At balance the first stage fixes the CMFB node at the voltage of the PMOS bias diode, so the refresh caps use vbp as their reference.

## Run

Clocked transient of the scratch ota1 with frozen-phase integrator loads, typical corner, 20 clock cycles.
