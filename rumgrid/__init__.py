"""rumgrid"""
