"""Library checks"""
