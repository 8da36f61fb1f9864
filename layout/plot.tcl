# plot: picture of the drawn core
#
# Magic (on a display: xvfb-run) writes build/layout/pa_core.pnm from build/layout/pa_core.gds;
# make plot turns it into doc/pa_core_layout.png.
gds read build/layout/pa_core.gds
load pa_core
select top cell
expand
plot parameter pnmmaxmem 65536
plot parameter pnmbackground 255
plot pnm build/layout/pa_core.pnm 480
quit -noprompt
