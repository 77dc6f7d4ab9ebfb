"""Flip-flops: clock-to-Q and clear arcs, and constraints"""
