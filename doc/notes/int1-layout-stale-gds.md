# int1 layout: a failed script left the old GDS in place

## Symptom
`make layout` ended without an error while layout/int1.tcl had stopped halfway through sc1 with
a Tcl error. The extracted sc1 then still came from the previous layout.

## Cause
Magic returns 0 from a script that stops on a Tcl error, so the recipe never saw the failure. The
check that each GDS exists passed on the files from the run before.

## Fix
The layout recipe deletes ota1.gds and sc1.gds before it starts Magic. A script that stops early
now leaves no GDS behind, and the existence check fails.

## Run
`make layout` with a script that stops on an error in sc1's routing: the build ends with "no
build/layout/sc1.gds".
