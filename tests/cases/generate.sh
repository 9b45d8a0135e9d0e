#!/bin/sh
# generates the balun_rc_*.raw cases from balun_rc.sp
set -e
cd "$(dirname "$0")"
ngspice -b balun_rc.sp > /dev/null
