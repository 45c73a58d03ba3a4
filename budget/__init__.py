"""Link budget of the lane: channel loss, pulse, statistical eye and bathtub from the model's parameters."""
