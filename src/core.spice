* ------------------------------------------------------------------------------
* core.spice  drawn core: error amplifier, feed-forward, driver
* ------------------------------------------------------------------------------

.subckt core vin gnd vout vref vfb enh enhb uv iea iffwd idrv gate

xea     vin gnd vref vfb iea eaout                   ea
xffwd   vin gnd vout enh enhb uv iffwd upb dn limb   ffwd
xdriver vin gnd enh idrv eaout upb dn limb gate      driver

* estimated wire loads
* Stand-ins for routing until the core is drawn. Remove them once the core has
* its layout key.
Cwire_eaout  eaout  gnd 20f
Cwire_vfb    vfb    gnd 30f
Cwire_upb    upb    gnd 15f
Cwire_dn     dn     gnd 15f
Cwire_limb   limb   gnd 15f
Cwire_gate   gate   gnd 100f
Cwire_vout   vout   gnd 50f
.ends core
