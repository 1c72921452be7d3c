"""ramp: the controller's RTL under cocotb around the model, through -40 to 125 C and back."""
