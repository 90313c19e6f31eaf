* ------------------------------------------------------------------------------
* core.spice  drawn core: error amplifier, feed-forward, driver
* ------------------------------------------------------------------------------

.subckt core vin gnd vout vref vfb enh enhb uv iea iffwd idrv gate ssen

xea     vin gnd vref vfb iea eaout                   ea
xffwd   vin gnd vout enh enhb uv iffwd upb dn limb dem recent ffwd
xdriver vin gnd enh idrv eaout upb dn plim gate dem recent driver
xlimit  vin gnd vref enh idrv ssen plim               limit

.ends core
