* fast_cycles at its default. Configurations whose corners carry no fast_cycles include this file; the
* wake-up records set it as a corner parameter instead.
.param fast_cycles=10
