* ------------------------------------------------------------------
* models_card.spice  model file included by the section cases
* ------------------------------------------------------------------
.param hedrift_case=1
