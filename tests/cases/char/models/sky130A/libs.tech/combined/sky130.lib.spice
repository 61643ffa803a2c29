* Model library in the kit's layout, for the section reader's tests
.lib tt
.param corner_factor=1
* device models
.include continuous/models_fet.spice
.lib "other.lib.spice" inner
.endl tt

.lib ss
.param corner_factor=1
.option scale=1e-6
.endl ss
