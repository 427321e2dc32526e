"""Behavioural model of the kurri-vernier line and its trim."""
