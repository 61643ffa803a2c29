* A library that the tt section calls
.lib inner
.include corners/inner.spice
.endl inner
