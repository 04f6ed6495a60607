"""Layout checks that read only the GDS"""
