"""Cell generators"""
