* ------------------------------------------------------------------
* models_sections.lib.spice  model library sections, one case each
* ------------------------------------------------------------------

.lib fine
.param corner_factor=1
* parameters and models
.include "models_card.spice"
.endl fine

.lib lost
.param corner_factor=1
.include models_absent.spice
.endl lost

.lib open
.param corner_factor=1
.include models_card.spice

.lib after
.param corner_factor=1
.endl after

.lib crossed
.param corner_factor=1
.endl fine

.lib nodot
.param corner_factor=1
include models_card.spice
.endl nodot

.lib loop
.lib models_sections.lib.spice loop
.endl loop

.lib last
.param corner_factor=1
.include models_card.spice
