# Loop model: DAC level under the ladder's load

The loop model took int1's DAC gain from the settle bench, whose references carry no DC load.
In the macro the quantiser's threshold ladder draws about 10 uA through both 50 ohm reference
resistors, so the DAC span is 0.17% short of the input's full scale (0.998366 at tt). Clock by
clock against the whole-macro run at +-0.5 FS, the transistors' x1 drifted by 0.0017 u a clock
in a cycle where the model's repeated exactly, and the two loops parted at clock 16
(loop-model.md, Agreement). The model now scales its DAC levels by the reference span under
the ladder's load, from a deck of the quantiser between the references in tcl/blocks.tcl.
