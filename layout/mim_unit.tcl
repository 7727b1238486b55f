# A lone MIM unit as the sampler places it (22.21 um square, one cap_mim_m3_1), drawn with the top
# plate's contact that CCOV names: +3 for the 0.665 um strip of the sampler's units, 100 for the
# generator's full metal 4 over the top plate. TAG names the cell, mim_unit_TAG. Run from a work
# folder; it writes mim_unit_TAG.gds there.
set ccov $::env(CCOV)
set tag $::env(TAG)
load mim_unit_$tag
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w 22.21 l 22.21 ccov $ccov

# TOP on the top plate's contact at the unit's left edge, BOT on the bottom plate beside the
# metal 3 to metal 4 vias at its right edge; both contacts sit there for either CCOV
box 0.70um 11.28um 0.75um 11.33um
label TOP c m4
port make
box 23.79um 11.28um 23.84um 11.33um
label BOT c m3
port make

select top cell
gds write mim_unit_$tag.gds
quit -noprompt
