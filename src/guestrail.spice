* ------------------------------------------------------------------------------
* guestrail.spice  1.8 V 10 mA LDO regulator macro
* ------------------------------------------------------------------------------

.subckt guestrail vin gnd vout vref vdig en load_on pg uv ov

xbias     vin gnd vdig en enh enhb bgood iea iffwd idrv iwin          bias
xcore     vin gnd vout vref vfb enh enhb uv iea iffwd idrv gate ssen       core
xpass     vin gnd gate vout vfb gate gate ssen                             pass
xwindow   vin vout gnd vref vdig enh bgood iwin pg uv ov              window
xtestload vin vout gnd vref vdig load_on                              testload
.ends guestrail
