"""stagesizer: sizes transimpedance-amplifier stages on IHP SG13G2."""
