# OpenROAD reads a cell's dont_touch attribute as an integer and stops on the RTL's "true", so the
# value is rewritten as "1", which it then applies to the instance.
setattr -set dont_touch {"1"} a:dont_touch
