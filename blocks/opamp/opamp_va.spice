* Op-amp behavioural view
*
* opamp_va is the module of blocks/opamp/opamp.va, which make compiles into
* build/va/opamp.osdi. ngspice must load that library before it reads this
* file, with "osdi FILE" in .spiceinit or "pre_osdi FILE" in the deck's
* .control block. A relative FILE after pre_osdi is taken from the folder
* of the deck given to ngspice, even where an included file holds the
* command.

.model opamp_va_model opamp_va

.subckt opamp INP INN OUTP OUTN VOCM IREF VDD VSS
NVA INP INN OUTP OUTN VOCM IREF VDD VSS opamp_va_model
.ends opamp
