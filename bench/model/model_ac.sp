* bionic-biquad model: responses of the Verilog-A model
* ==============================================================================
* model_ac.sp  Model instances at the codes of the block runs
* ==============================================================================
* The model bench adds one instance a code, each with its .model card, its
* tune source and its output ammeters, and the analysis below them.
vvag   vag  0    {vdd/2}
* 10 mV step at 2 us for the ring-down
vin    in   vag  dc 0 ac 1 pulse(0 10m 2u 1n 1n 1 2)
