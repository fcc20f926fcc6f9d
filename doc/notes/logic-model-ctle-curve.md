# CTLE static curve beyond its fitted span

The model maps the linear sum at the CTLE input (pad less Vref, through the
fitted response) to the slicer input with a cubic. The characterisation fits
that cubic to operating points from -150 mV to +150 mV, but the CTLE's
peaking and the neighbours' crosstalk carry the linear sum well past that
span. In a model run at the codes that train_ss_cold trained on the
parameter files committed with the model, with PRBS7 on every pin, the sum
reached -0.226 V and +0.223 V.

At ss_cold the cubic is 1.012 x + 1.837 x² - 6.849 x³ (V), whose slope falls
to zero at -0.150 V, the end of the span, and turns back beyond it. At
-0.226 V it gives -55.8 mV where the end of the span gives -87.3 mV, so a
strong zero read weaker than a weak one, and from about -0.27 V it would
read as a one. At tt and ff_cold the slope reaches zero only at -0.226 V and
-0.229 V.

`Responses.static` in `model/slice.py` now follows the cubic within the span
and its tangent beyond it, with the slope at the span's end and never a
negative one, and `model/margin.py` uses the same curve. In the run above
the errors were the same with either curve (21 on pin 3 and 6 on pin 5, none
on the other pins), so no case of the logic bench changed on those files.
The tests in `tests/test_model_slice.py` hold the cubic within the span, the
tangent beyond it and a flat end where the slope would be negative.
