"""Small-signal and distortion model of the LNA"""
