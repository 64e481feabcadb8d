#!/bin/sh
# Stand-in for ngspice that prints nothing and succeeds
exit 0
