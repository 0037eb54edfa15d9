# Kit MOS devices need X instances

The first bias deck stopped with "could not find a valid modelname" on every transistor. The kit's
sg13_hv and sg13_lv devices are subcircuit wrappers around the PSP model cards, so an instance named
with M is looked up as a model and fails. Every kit device is now instantiated with an X name
(`XMref ...`), in the blocks and in the testbenches alike.
